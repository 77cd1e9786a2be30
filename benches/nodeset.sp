CleanDot running state of the analog top level at mid codes
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice

* Solve from scratch through gmin stepping, without seeds, and write every node for scripts/nodeset.py.
* Newton's direct attempt from zero never converges on this netlist, so skip it.
.options noopiter
.control
set num_threads=1
op
print i(vled0) i(vled1) i(vled2) i(vled3) i(vled4) i(vled5) i(vled6) i(vled7)
print all > running.op
let current = i(vled0)
echo "current_a = $&current"
.endc
.end
