CleanDot untrimmed channel current at mid codes
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice

.control
set num_threads=1
op

* channels 0 and 1 are the drawn core's
let err0 = 100*(i(vled0)/v(nominal) - 1)
let err1 = 100*(i(vled1)/v(nominal) - 1)
print i(vled0) i(vled1) v(xdut.vgp) v(xdut.vcp) v(xdut.iref0) v(xdut.iref)
echo "err_pct = $&err0"
echo "err_pct = $&err1"
.endc
.end
