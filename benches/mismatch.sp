CleanDot channel-to-channel current sigma
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice
.include $ROOT/benches/fixture/nodeset.spice

.control
set num_threads=1
op
let channel = vector(8)
let channel[0] = i(vled0)
let channel[1] = i(vled1)
let channel[2] = i(vled2)
let channel[3] = i(vled3)
let channel[4] = i(vled4)
let channel[5] = i(vled5)
let channel[6] = i(vled6)
let channel[7] = i(vled7)
print channel

* sample sigma over the mean, unbiased by c4(8) = 0.9650
let average = mean(channel)
let sigma = sqrt(mean((channel - average)^2)*8/7)
let ch_sigma = 100*sigma/average/0.9650
echo "ch_sigma_pct = $&ch_sigma"
shell sh $ROOT/benches/cpu.sh
.endc
.end
