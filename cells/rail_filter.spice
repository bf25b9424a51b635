.subckt rail_filter VDD VDDF VSS
* placeholder until the block is designed
XR VDD VDDF sky130_fd_pr__res_generic_po w=10 l=40
XC VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends
