* test_decoder
.subckt test_decoder TEST0 TEST1 EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS
XR1 EN_REP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 EN_REP_B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR3 EN_DET VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR4 EN_DET_B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR5 TEST0 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR6 TEST1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends test_decoder
