# devices of rail_filter
device filter_unit sky130_fd_pr__cap_mim_m3_1 w 30 l 30
