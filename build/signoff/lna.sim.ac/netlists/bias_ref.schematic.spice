* bias_ref
.subckt bias_ref VDD PB VSS
XR1 VDD PB VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 PB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
.ends bias_ref
