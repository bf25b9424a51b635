* rail_filter
.subckt rail_filter VDD VDDF VSS
XR VDD VDDF sky130_fd_pr__res_generic_po w=10 l=40
XC VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends rail_filter
