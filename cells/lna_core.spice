.subckt lna_core RFIN VBG VB2 VDDF OUT REP VSS

* input coupling and gate bias
* Rgb is 0.35 um by 30 um so that Rgb x Cdc stays under the 60 ns that the start-up
* budget allows at ss_cold (33.0 kohm and 1.66 pF there, 55 ns), while Rgb stays above
* 20 kohm at ff_cold (26.4 kohm) for its noise and its real part at RFIN.
XCdc GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRgb VBG GATE VSS sky130_fd_pr__res_high_po w=0.35 l=30

* M1, 20 fingers of 4.5/0.3
* The width is set by the 180 to 260 fF wanted at RFIN (about 236 fF on the extracted
* core, the value that the harness's 18 nH resonates at 2.44 GHz) and the length by the
* spread between the two-finger replica and the one-finger bias diode. The inversion
* coefficient follows, near 4 at 42.5 uA a finger (gm/ID of 11.8 per volt).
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
* About 243 ohm gives some 20 dB with M1's gm and drops about 0.21 V at 0.85 mA, so OUT
* sits near 1.35 V at tt and M2 keeps its headroom at the hot corners.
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
