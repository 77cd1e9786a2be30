* Logic stimulus of the line bench, written by python -m cleandot.stimulus from cleandot/stimulus.py
.param tstop=4350.0n
Vclk clk_s 0 PULSE(0 {vddl} 49.500n 1n 1n 49.000n 100.000n)
Rclk clk_s CLK 50
Vrst_n rst_n_s 0 PWL(0.000n 0 130.000n 0 131.000n {1*vddl} 4350.000n {1*vddl})
Rrst_n rst_n_s RST_N 50
Vden den_s 0 PWL(0.000n 0 100.000n 0 101.000n {1*vddl} 900.000n {1*vddl} 901.000n 0 1000.000n 0 1001.000n {1*vddl} 1800.000n {1*vddl} 1801.000n 0 4350.000n 0)
Rden den_s DEN 50
Vstb stb_s 0 PWL(0.000n 0 900.000n 0 901.000n {1*vddl} 1000.000n {1*vddl} 1001.000n 0 2600.000n 0 2601.000n {1*vddl} 2700.000n {1*vddl} 2701.000n 0 4350.000n 0)
Rstb stb_s STB 50
Vdin0 din0_s 0 PWL(0.000n 0 100.000n 0 101.000n {1*vddl} 900.000n {1*vddl} 901.000n 0 1400.000n 0 1401.000n {1*vddl} 1500.000n {1*vddl} 1501.000n 0 1600.000n 0 1601.000n {1*vddl} 1700.000n {1*vddl} 1701.000n 0 4350.000n 0)
Rdin0 din0_s DIN0 50
Vdin1 din1_s 0 PWL(0.000n 0 100.000n 0 101.000n {1*vddl} 900.000n {1*vddl} 901.000n 0 1000.000n 0 1001.000n {1*vddl} 1200.000n {1*vddl} 1201.000n 0 1300.000n 0 1301.000n {1*vddl} 1500.000n {1*vddl} 1501.000n 0 4350.000n 0)
Rdin1 din1_s DIN1 50
Vdin2 din2_s 0 PWL(0.000n 0 100.000n 0 101.000n {1*vddl} 900.000n {1*vddl} 901.000n 0 1100.000n 0 1101.000n {1*vddl} 1300.000n {1*vddl} 1301.000n 0 1400.000n 0 1401.000n {1*vddl} 1600.000n {1*vddl} 1601.000n 0 4350.000n 0)
Rdin2 din2_s DIN2 50
Vdin3 din3_s 0 PWL(0.000n 0 100.000n 0 101.000n {1*vddl} 900.000n {1*vddl} 901.000n 0 1100.000n 0 1101.000n {1*vddl} 1400.000n {1*vddl} 1401.000n 0 4350.000n 0)
Rdin3 din3_s DIN3 50
