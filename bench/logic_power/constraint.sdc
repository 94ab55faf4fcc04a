create_clock -name ref -period 20 [get_ports ref]

# divided clock at its fastest, 800 MHz over 10
create_clock -name div -period 12.5 [get_ports div]
set_clock_groups -asynchronous -group ref -group div

set_input_delay 4 -clock ref [all_inputs -no_clocks]
set_output_delay 4 -clock ref [all_outputs]
