.subckt test_bus REP DET ATEST EN_REP EN_REP_B EN_DET EN_CLAMP VDD VSS

* Low-threshold devices keep the replica's gate under about 1 kohm at mid-rail down to
* 1.62 V and -40 C, where standard devices pass 0.9 V poorly.

* replica to ATEST
XREP_N ATEST EN_REP REP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XREP_P ATEST EN_REP_B REP VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* detector buffer
* A PMOS follower in a well of its own on ATEST, so that its gain is near one. DET sits at
* 50 to 100 mV, and a standard pfet would put ATEST near 1.2 V at ss_cold, too close to
* 1.62 V for the pull-up, so the follower is low-threshold.
* 1 um keeps its output conductance near 1 % of its gm, and 300 um gives 3 to 5 mS at the
* pull-up's current, a 30 to 50 ns time constant on a 150 pF line
XFOLLOW FOLLOW_DRAIN DET ATEST ATEST sky130_fd_pr__pfet_01v8_lvt W=300 L=1 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38

* The follower's drain is cut outside code 10, because in code 01 the tester's 0.9 V would
* turn it on with 0.85 V of source-gate voltage and sink far more than the replica's current.
* 8 um drops under 0.1 V at the follower's current
XCUT FOLLOW_DRAIN EN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pull-up in code 10 only
* A mirror of its own rather than one from PB, so that switching it does not kick the
* reference, and off outside code 10 by its gate alone, so that nothing low-threshold
* leaks into the replica's current at ATEST. Twelve 10/0.35 fingers off one give 280 uA at
* ss_cold to 660 uA at ff_cold, which slews a 150 pF line up from the clamp in about 0.5 us,
* and at 0.35 um its output conductance costs about 2 % of the follower's gain.
XPULL ATEST PULL_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XPULL_DIODE PULL_GATE PULL_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 squares set the mirror's input near 40 uA at tt
XRPULL PULL_GATE PULL_LOW VSS sky130_fd_pr__res_high_po w=0.35 l=14
XPULL_ON PULL_LOW EN_DET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPULL_OFF PULL_GATE EN_DET VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REP held up while the bus is off, so that the replica conducts in every code. Switched
* off and on, its channels took up and gave back charge into VBG and VB2 at each code 01,
* which moved M1's current by 1.3 % per us while the replica was read. A minimum device
* holds REP near 0.8 V, well above what the replica's cascode needs.
XHOLD VDD EN_REP_B REP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ATEST clamp while nothing reads out
XCLAMP ATEST EN_CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
