CleanDot untrimmed channel current at mid codes
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice
.include $ROOT/benches/fixture/nodeset.spice

.control
set num_threads=1
op

* channels 0 and 1 are the drawn core's, channels 2 to 7 carry the strap estimates
print i(vled0) i(vled1) v(xdut.vgp) v(xdut.vcp) v(xdut.iref0) v(xdut.iref)
foreach channel 0 1 2 3 4 5 6 7
  let err = 100*(i(vled$channel)/v(nominal) - 1)
  echo "err_pct = $&err"
end
shell sh $ROOT/benches/cpu.sh
.endc
.end
