set liberty $::env(LOGIC_POWER_LIBERTY)
set clock_port $::env(LOGIC_POWER_CLOCK)
set period $::env(LOGIC_POWER_PERIOD)

read_liberty $liberty
read_verilog $::env(LOGIC_POWER_NETLIST)
link_design $::env(LOGIC_POWER_TOP)

set library [get_name [get_libs *]]
create_clock -name $clock_port -period $period [get_ports $clock_port]

# boundary as in the loop bench: kit buffers drive the inputs and take the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports $clock_port]
foreach port [all_inputs] {
    if {[get_full_name $port] ne $clock_port} {
        set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $port
    }
}
set buffer_input [get_property [get_lib_pins $library/sky130_fd_sc_hd__buf_2/A] capacitance]
set_load -pin_load $buffer_input [all_outputs]

# wire estimate until the routed netlist is read: the length of the kit's Small
# wire-load model at the net's fanout, at the capacitance per micron that the
# OpenROAD flow's sky130hd platform gives met1 (signals) and met3 (the clock)
set fanout_lengths {0 23.2746 32.1136 48.4862 64.0974 86.2649 84.2649}
set length_slope 8.3631
set signal_cap_per_um 1.72375e-4
set clock_cap_per_um 2.14962e-4

set clock_nets [list [get_full_name [get_nets $clock_port]]]
foreach pin [all_registers -clock_pins] {
    lappend clock_nets [get_full_name [get_nets -of_objects $pin]]
}

foreach net [get_nets *] {
    set fanout [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr fanout [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {$fanout == 0} {
        continue
    } elseif {$fanout < [llength $fanout_lengths]} {
        set length [lindex $fanout_lengths $fanout]
    } else {
        set length [expr {[lindex $fanout_lengths end] + ($fanout - [llength $fanout_lengths] + 1) * $length_slope}]
    }
    if {[get_full_name $net] in $clock_nets} {
        set_load [expr {$length * $clock_cap_per_um}] $net
    } else {
        set_load [expr {$length * $signal_cap_per_um}] $net
    }
}

read_vcd -scope $::env(LOGIC_POWER_SCOPE) $::env(LOGIC_POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
