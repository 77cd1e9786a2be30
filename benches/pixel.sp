CleanDot pixel DAC span on channel 0
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice

.control
set num_threads=1
let current = vector(16)
let code = 0
while code < 16
  alterparam pt0 = $&code
  reset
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
.endc
.end
