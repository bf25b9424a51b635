.subckt lna_core RFIN VBG VB2 VDDF OUT REP VSS
* placeholder until the block is designed
XR1 VDDF OUT VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 OUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR3 RFIN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR4 REP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends
