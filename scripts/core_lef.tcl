# CleanDot core abstract

# Read the drawn core
puts "core_lef: reading build/layout/cleandot_core.gds"
gds read build/layout/cleandot_core.gds
load cleandot_core

# Write the labelled ports as pins on their metal and every other shape as an obstruction
lef write build/layout/cleandot_core.lef -hide
puts "core_lef: wrote build/layout/cleandot_core.lef"
quit -noprompt
