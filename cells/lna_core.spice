.subckt lna_core RFIN VBG VB2 VDDF OUT REP VSS

* input coupling and gate bias
* Rgb near 30 kohm with one Cdc unit near 1.5 pF keeps the gate's time constant near
* 50 ns for start-up, and adds about 4 ohm at RFIN.
XCdc GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRgb VBG GATE VSS sky130_fd_pr__res_high_po w=0.35 l=30

* M1, 20 fingers of 4.5/0.3
* The width is set by the 180 to 260 fF wanted at RFIN (193 fF here, 256 fF once the
* layout is extracted with Cdc's bottom plates) and the length by the spread between the
* two-finger replica and the one-finger bias diode. The inversion coefficient follows,
* near 4 at 42.5 uA a finger (gm/ID of 11.8 per volt).
XM1_1 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_2 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_3 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_4 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_5 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_6 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_7 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_8 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_9 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_10 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_11 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_12 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_13 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_14 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_15 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_16 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_17 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_18 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_19 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1_20 DRAIN1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* cascode
XM2_1 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_2 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_3 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_4 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_5 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_6 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_7 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_8 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_9 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_10 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_11 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_12 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_13 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_14 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_15 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_16 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_17 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_18 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_19 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2_20 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* load
XRload VDDF OUT VSS sky130_fd_pr__res_high_po w=5.73 l=3

* replica for the test bus
XM1R_1 DRAIN1R VBG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM1R_2 DRAIN1R VBG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2R_1 REP VB2 DRAIN1R VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2R_2 REP VB2 DRAIN1R VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* cascode gate decoupling
XCb2_1 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb2_2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb2_3 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
