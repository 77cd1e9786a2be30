CleanDot pulse charge with every ON driven from the bench
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/stimulus_pulse.spice

* supplies and the analog top level
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3
+ PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot_analog

.options klu
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1

* operating point with every ON high, the reference of each charge
op
let current = i(vled0)
echo "point 0 $&current"
let current = i(vled1)
echo "point 1 $&current"
let current = i(vled2)
echo "point 2 $&current"
let current = i(vled3)
echo "point 3 $&current"
let current = i(vled4)
echo "point 4 $&current"
let current = i(vled5)
echo "point 5 $&current"
let current = i(vled6)
echo "point 6 $&current"
let current = i(vled7)
echo "point 7 $&current"

* level 1 and level 16 from the settled dump state
save time i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pulse.dat i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7)
.endc
.end
