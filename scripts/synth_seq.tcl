# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

# Locate the project, the PDK and the build folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk $::env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $root/build/seq
file mkdir $out
puts "synth_seq: liberty $liberty"

# Read cell library and design
read_liberty -lib $liberty
read_verilog -sv $root/rtl/seq.sv
synth -top seq -flatten

# Map flops and logic, keeping clear of the low-power cells
dfflibmap -dont_use *lpflow* -liberty $liberty
opt
abc -dont_use *lpflow* -liberty $liberty
opt_clean -purge

# Tie constants
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Check, report and write
check -assert
tee -o $out/seq_stat.txt stat -liberty $liberty
write_json $out/seq.json
write_verilog -noattr $out/seq_synth.v
puts "synth_seq: wrote $out/seq.json"
