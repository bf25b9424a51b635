* detector
.subckt detector IN VBD DET VDD VSS
XR1 DET VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends detector
