CleanDot current against LED voltage
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice

.control
set num_threads=1
let source = vector(6)
let first = vector(6)
let second = vector(6)
let middle = vector(2)
let step = 0
while step < 6
  let led_v = 1.2 + 0.1*step
  alterparam vled = $&led_v
  reset
  op
  let const.source[step] = led_v
  let const.first[step] = i(vled0)
  let const.second[step] = i(vled1)
  let step = step + 1
end
alterparam vled = 1.45
reset
op
let const.middle[0] = i(vled0)
let const.middle[1] = i(vled1)
setplot const
print source first second middle

* change over the sweep against the current at 1.45 V
let change0 = 100*(vecmax(first) - vecmin(first))/middle[0]
let change1 = 100*(vecmax(second) - vecmin(second))/middle[1]
echo "change_pct = $&change0"
echo "change_pct = $&change1"
.endc
.end
