.subckt test_bus REP DET ATEST EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS
* placeholder until the block is designed
XR1 ATEST VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends
