# devices of rail_filter
device filter_unit sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device filter_resistor sky130_fd_pr__res_generic_po w 10 l 50 guard 0
