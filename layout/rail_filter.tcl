# devices of rail_filter
device filter_resistor sky130_fd_pr__res_generic_po w 10 l 50 guard 0
device filter_mos sky130_fd_pr__nfet_01v8 w 10 l 4 nf 26 guard 0
device filter_mos_short sky130_fd_pr__nfet_01v8 w 10 l 4 nf 13 guard 0
