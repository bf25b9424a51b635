* The cells of bench ac
* rail_filter
.subckt rail_filter VDD VDDF VSS
XR VDD VDDF sky130_fd_pr__res_generic_po w=10 l=40
XC VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends rail_filter

* bias_ref
.subckt bias_ref VDD PB VSS
XR1 VDD PB VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 PB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
.ends bias_ref

* bias_mirror
.subckt bias_mirror VDD PB VBG VB2 VBD VSS
XR1 VDD VBG VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 VBG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=39
XR3 VDD VB2 VSS sky130_fd_pr__res_high_po w=0.69 l=40
XR4 VB2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR5 VDD VBD VSS sky130_fd_pr__res_high_po w=0.69 l=60
XR6 VBD VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends bias_mirror

* lna_core
.subckt lna_core RFIN VBG VB2 VDDF OUT REP VSS
XR1 VDDF OUT VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 OUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR3 RFIN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR4 REP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends lna_core

* detector
.subckt detector IN VBD DET VDD VSS
XR1 DET VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends detector

* test_bus
.subckt test_bus REP DET ATEST EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS
XR1 ATEST VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends test_bus

* test_decoder
.subckt test_decoder TEST0 TEST1 EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS
XR1 EN_REP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR2 EN_REP_B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR3 EN_DET VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR4 EN_DET_B VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR5 TEST0 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
XR6 TEST1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50
.ends test_decoder
