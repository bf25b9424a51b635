.subckt bias_mirror VDD PB VBG VB2 VBD VSS
* placeholder until the block is designed: dividers near the planned levels
XR1 VDD VBG VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 VBG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=39
XR3 VDD VB2 VSS sky130_fd_pr__res_high_po w=0.69 l=40
XR4 VB2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR5 VDD VBD VSS sky130_fd_pr__res_high_po w=0.69 l=60
XR6 VBD VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends
