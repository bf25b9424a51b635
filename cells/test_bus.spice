.subckt test_bus REP DET ATEST EN_REP EN_REP_B EN_DET EN_CLAMP VDD VSS

* Low-threshold devices keep the replica's gate under about 1 kohm at mid-rail down to
* 1.62 V and -40 C, where standard devices pass 0.9 V poorly.

* replica to ATEST
XREP_N ATEST EN_REP REP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XREP_P ATEST EN_REP_B REP VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* detector to ATEST
* DET stays under 0.3 V, so an NMOS alone passes it, and no PMOS conducts from ATEST
* while VDD is still low.
XDET_N ATEST EN_DET DET VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ATEST clamp while nothing reads out
XCLAMP ATEST EN_CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
CWIRE_ATEST ATEST VSS 5f
CWIRE_REP REP VSS 3f

.ends
