CleanDot pixel DAC span on channel 0
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice
.include $ROOT/benches/fixture/nodeset.spice

.control
set num_threads=1
let current = vector(16)
* Set each code on the gains of channel 0's pin sources, so every point is an operating point of the loaded netlist
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  alter @ept0_0[gain] = $&bit0
  alter @ept0_1[gain] = $&bit1
  alter @ept0_2[gain] = $&bit2
  alter @ept0_3[gain] = $&bit3
  op
  let const.current[code] = i(vled0)
  let code = code + 1
end
setplot const
print current

* span against code 8 and every step
let span_lo = 100*(current[0]/current[8] - 1)
let span_hi = 100*(current[15]/current[8] - 1)
let steps = 100*(current[1,15] - current[0,14])/current[8]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "span_lo_pct = $&span_lo"
echo "span_hi_pct = $&span_hi"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
shell sh $ROOT/benches/cpu.sh
.endc
.end
