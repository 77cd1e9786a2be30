CleanDot supply sequencing: LED charge before the first strobe
.include $ROOT/cells/cleandot.spice
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/build/seq/seq.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice

* one supply 100 us ahead of the other, reset held until 130 us, no clock and no strobe
.options klu trtol=1
.param vdda_first=1 tdelay=100u tramp=10u
.param tvdda={(1-vdda_first)*tdelay} tvddl={vdda_first*tdelay}
Vvdda VDDA 0 PWL(0 0 {tvdda} 0 {tvdda+tramp} {vdd})
Vvddl VDDL 0 PWL(0 0 {tvddl} 0 {tvddl+tramp} {vddl})
Vrst rst_s 0 PWL(0 0 130u 0 130.001u {vddl})
Rrst rst_s RST_N 50
Rclk CLK 0 50
Rden DEN 0 50
Rstb STB 0 50
Rdin0 DIN0 0 50
Rdin1 DIN1 0 50
Rdin2 DIN2 0 50
Rdin3 DIN3 0 50
Vnominal nominal 0 {1.25e-3*(1+range_hi)}
Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3 PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ CLK RST_N DIN0 DIN1 DIN2 DIN3 DEN STB DOUT0 DOUT1 DOUT2 DOUT3 BUSY
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot

.control
set num_threads=1
save time v(nominal) i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7)
foreach order 1 0
  alterparam vdda_first = $order
  reset
  * every node from zero. Nothing is clocked, so the truncation error sets the step on the ramps
  * and at reset, and the 1 us ceiling only thins the flat stretches between them.
  tran 20n 140u 0 1u uic
  rusage time

  * worst forward LED charge of one channel, against its level-1 charge
  let worst = 0
  let forward = integ((i(vled0) + abs(i(vled0)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled1) + abs(i(vled1)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled2) + abs(i(vled2)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled3) + abs(i(vled3)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled4) + abs(i(vled4)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled5) + abs(i(vled5)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled6) + abs(i(vled6)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let forward = integ((i(vled7) + abs(i(vled7)))/2)
  let charge = forward[length(forward)-1]
  if charge > worst
    let worst = charge
  end
  let q_pre = 100*worst/(v(nominal)[0]*100e-9)
  echo "vdda first $order: largest forward charge $&worst C"
  echo "q_pre_pct = $&q_pre"
end
shell sh $ROOT/benches/cpu.sh
.endc
.end
