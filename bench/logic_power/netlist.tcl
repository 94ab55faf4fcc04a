read_db $::env(LOGIC_POWER_DB)
write_verilog -remove_cells {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_* sky130_fd_sc_hd__decap_* sky130_ef_sc_hd__decap_*} \
    $::env(LOGIC_POWER_NETLIST)
report_design_area
