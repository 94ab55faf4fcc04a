yosys -import

set liberty $::env(LOGIC_POWER_LIBERTY)
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_slang {*}$::env(LOGIC_POWER_SOURCES) --top magvane_logic
read_verilog [file join [file dirname [info script]] boundary.v]
synth -flatten -top magvane_logic_boundary
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# the logic's own cells, without the boundary buffers
tee -q -o $::env(LOGIC_POWER_DIR)/synth_stat.txt stat -liberty $liberty c:* c:*_buffer* %d

# plain instance and net names, since the vcd reader has to find every cell pin by name
yosys rename -hide w:* c:*
check -assert
write_verilog -noattr $::env(LOGIC_POWER_DIR)/netlist.v
