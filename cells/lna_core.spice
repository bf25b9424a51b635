.subckt lna_core RFIN VBG VB2 VDDF OUT REP LOW LOW_B VSS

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

* cascode, split for the gain step
* Twenty fingers of 4.5/0.15 conduct from DRAIN1 in either gain, so M1, its gate network
* and the input match see the same cascode input. The length is the kit's least, for the
* least capacitance at DRAIN1, and the finger is M1's width, so each finger runs at M1's
* current density. In normal gain the fixed group and the switched output group drive
* OUT; in low gain the switched output group is off and the steering group M2S takes
* three quarters of M1's signal current into VDDF, so OUT keeps a quarter (a 12 dB step)
* and the supply current does not move.
* fixed output group, 5 fingers: the quarter of M1's current that reaches OUT in low gain
XM2F_1 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2F_2 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2F_3 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2F_4 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2F_5 OUT VB2 DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* switched output group, 15 fingers: the other three quarters in normal gain
XM2O_1 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_2 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_3 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_4 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_5 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_6 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_7 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_8 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_9 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_10 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_11 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_12 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_13 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_14 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2O_15 OUT LINE_OUT DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* steering group M2S, 15 fingers: the switched output group's copy, dumping into VDDF
XM2S_1 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_2 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_3 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_4 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_5 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_6 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_7 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_8 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_9 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_10 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_11 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_12 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_13 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_14 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2S_15 VDDF LINE_STEER DRAIN1 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* gate switches of the two switched lines
* Each line is an inverter supplied from VB2: LINE_OUT = VB2 while LOW = 0 (normal gain and
* power-down, where the mirror holds VB2 at VSS) and VSS while LOW = 1; LINE_STEER the
* reverse through LOW_B. VB2 lies 0.5 to 0.7 V below VDDF, too high for an NMOS pass
* device at 1.62 V, so the VB2 side is a PMOS whose n-well is tied to VDDF, the highest
* rail in the core. Both switches are the kit's least size: behind the line's MIM their
* resistance (some 10 kohm for the PMOS at ss_cold) sets only how fast the line follows
* an edge (about 10 ns), not the RF ground, and the least size keeps the charge that
* their gates kick into VB2 and the line small.
XMPO LINE_OUT LOW VB2 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO LINE_OUT LOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS LINE_STEER LOW_B VB2 VDDF sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS LINE_STEER LOW_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RF ground of each switched line, behind its switch
* The 15 gates of a group have about 68 fF to DRAIN1; without a capacitor the line follows
* DRAIN1 through the switch's resistance and the step collapses (review R26). About 1 pF
* keeps the line within 7% of DRAIN1's swing. It is also the charge that the line being
* connected takes from VB2 at each LOW edge: against VB2's 7 pF (Cb2 here and the
* mirror's CVB2) that is a droop of about 0.12 V at ss_cold, which recovers through the
* mirror's filter in about 0.2 us and stays above the level at which the mirror's
* start-up sense fires. A larger line capacitor would deepen the droop.
XCLO LINE_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=30
XCLS LINE_STEER VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=30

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
