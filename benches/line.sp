CleanDot whole driver: level 16 on every channel, then level 1 on channel 0
.include $ROOT/cells/cleandot.spice
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/build/seq/seq.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/stimulus_line.spice
.include $ROOT/benches/fixture/nodeset_macro.spice

* supplies and the macro
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Vnominal nominal 0 {1.25e-3*(1+range_hi)}
Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3 PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ CLK RST_N DIN0 DIN1 DIN2 DIN3 DEN STB DOUT0 DOUT1 DOUT2 DOUT3 BUSY
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot

* Keep trtol at 1: with ngspice's default of 7 and a 2 ns ceiling the transistor-level
* counter skipped counts at some corners, and trtol=3 lost counts at tt. KLU halves the run time.
* The truncation error, not the ceiling, sets the step at every clock edge, so the 10 ns ceiling
* only thins the flat stretches between edges: at slow its charges lie within 0.074 % of a 1 ns
* run, closer than those of a 2 ns ceiling (0.13 %).
.options klu trtol=1
.tran 0.1n {tstop} 0 10n

.control
set num_threads=1
save time v(nominal) i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7) v(xdut.xanalog.vgp) v(xdut.xanalog.vcp)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata line.dat v(nominal) i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7) v(xdut.xanalog.vgp) v(xdut.xanalog.vcp)
shell sh $ROOT/benches/cpu.sh
.endc
.end
