set clock_port $::env(LOGIC_POWER_CLOCK)

read_liberty $::env(LOGIC_POWER_LIBERTY)
if {[info exists ::env(LOGIC_POWER_DB)]} {
    read_db $::env(LOGIC_POWER_DB)
} else {
    read_verilog $::env(LOGIC_POWER_NETLIST)
    link_design $::env(LOGIC_POWER_TOP)
}

# the divided clock is left out: its rate follows the run, and the vcd gives its activity
create_clock -name $clock_port -period $::env(LOGIC_POWER_PERIOD) [get_ports $clock_port]

# boundary as in the loop bench: kit buffers drive the inputs and take the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports $clock_port]
foreach port [all_inputs] {
    if {[get_full_name $port] ne $clock_port} {
        set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $port
    }
}
set library [get_name [get_libs *]]
set_load -pin_load [get_property [get_lib_pins $library/sky130_fd_sc_hd__buf_2/A] capacitance] [all_outputs]

# wires from the placement after the clock tree; a netlist alone has none
if {[info exists ::env(LOGIC_POWER_DB)]} {
    source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
    set_propagated_clock [all_clocks]
    estimate_parasitics -placement
}

read_vcd -scope $::env(LOGIC_POWER_SCOPE) $::env(LOGIC_POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
