CleanDot pulse charge with every ON driven from the bench, one copy at each end of the LED source
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/stimulus_pulse.spice
.include $ROOT/benches/fixture/nodeset_pulse.spice

* Supplies and two copies of the analog top level on the same static pins, one at each LED source.
* Both sources take two copies, not two lines of one copy, because a level-1 charge follows what ran
* before it: 200 to 300 ns after another pulse's break it moved by 0.5 to 0.7 % at 1.7 V.
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Xdut_a VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3
+ PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot_analog
Xdut_b VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3
+ PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ ONB0 ONB1 ONB2 ONB3 ONB4 ONB5 ONB6 ONB7 OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 cleandot_analog

* The ceiling only sets the step on the flat parts of the run, since breakpoints and the truncation
* error hold the steps at each ON edge: 10 ns moves no charge by more than 0.01 % against 0.5 ns.
.options klu
.tran 0.1n {tstop} 0 10n

.control
set num_threads=1

* operating point with every ON high, the reference of each charge
op
foreach side a b
  foreach channel 0 1 2 3 4 5 6 7
    let volts = v(led_$side)
    let current = i(vled_$side$channel)
    echo "point_$side $&volts $channel $&current"
  end
end

* LED current, OUT and ID of every channel, and the drain currents of its output and dump switches.
* The kit's devices are subcircuits, so each current is asked of the M device inside XSWO and XSWD.
set vectors = ( )
foreach channel 0 1 2 3 4 5 6 7
  set vectors = ( $vectors i(vled_a$channel) v(out$channel) i(vled_b$channel) v(outb$channel) )
end
foreach side a b
  foreach channel 0 1 2 3 4 5 6 7
    set vectors = ( $vectors v(xdut_{$side}.id{$channel})
+     @m.xdut_{$side}.xswitch{$channel}.xswo.msky130_fd_pr__pfet_g5v0d10v5[id]
+     @m.xdut_{$side}.xswitch{$channel}.xswd.msky130_fd_pr__pfet_g5v0d10v5[id] )
  end
end

* level 1 and level 16 from the settled dump state
save time $vectors
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pulse.dat $vectors
shell sh $ROOT/benches/cpu.sh
.endc
.end
