* ON drive of the pulse bench, written by python -m cleandot.stimulus from cleandot/stimulus.py
.param tstop=2500.0n
Von on_s 0 dc {vddl} PWL(0.000n 0 199.500n 0 200.500n {1*vddl} 299.500n {1*vddl} 300.500n 0 599.500n 0 600.500n {1*vddl} 2199.500n {1*vddl} 2200.500n 0 2500.000n 0)
Ron0 on_s ON0 50
Ron1 on_s ON1 50
Ron2 on_s ON2 50
Ron3 on_s ON3 50
Ron4 on_s ON4 50
Ron5 on_s ON5 50
Ron6 on_s ON6 50
Ron7 on_s ON7 50
