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
* and the input match see the same cascode input (S11 moves under 1 dB with the step).
* The finger is M1's width, so each runs at M1's current density, and the kit's least
* length keeps DRAIN1's capacitance least. In normal gain the fixed and switched output
* groups drive OUT; in low gain the steering group M2S takes the switched group's share
* into VDDF, so the supply current does not move.
* fixed output group, 5 fingers: a quarter of M1's current reaches OUT in low gain, a step
* of 20 log(20/5) = 12 dB, 11.9 dB on the extracted core. Rload's noise is not stepped down
* with the signal, which sets the low-gain NF (9.7 dB at ss_hot); 6 fingers would give
* 8.8 dB there with a 10.4 dB step, but a low-gain P1dB 0.6 dB lower.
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
* Each line is an inverter supplied from VB2: LINE_OUT = VB2 while LOW = 0 (normal gain, and
* power-down, where the mirror holds VB2 at VSS) and VSS while LOW = 1; LINE_STEER the
* reverse through LOW_B. VB2 (1.14 V at ss_cold) is too high for an NMOS pass device driven
* from 1.62 V, so the VB2 side is a PMOS whose n-well is tied to VDDF, the highest rail in
* the core. Behind the line's MIM the switches set only how fast a line follows an edge,
* not its RF ground. The PMOS is 2 um wide. At ss_cold, with 1.1 V of gate drive less its
* body effect, the kit's least width (0.42 um) charged the line to 90% in 0.74 us in a
* scratch transient, and the Rload drop settled within 0.5 dB of low gain only 1.14 us
* after the edge, against 1 us. At 2 um the gain_settling bench reads 0.4 us at ss_cold and
* 0.1 to 0.2 us elsewhere. A wider PMOS takes the line's charge from VB2 faster than the
* mirror's filter replaces it, and deepens the droop below (at ss_cold 81, 91, 101 and
* 112 mV at 1, 2, 4 and 8 um, on a draft with 14-finger groups). The NMOS, with the whole
* supply as gate drive, discharges a line in a few ns at the least width.
XMPO LINE_OUT LOW VB2 VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO LINE_OUT LOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS LINE_STEER LOW_B VB2 VDDF sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS LINE_STEER LOW_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RF ground of each switched line, behind its switch
* The 15 gates of a group have about 68 fF to DRAIN1; without a capacitor the line follows
* DRAIN1 through the switch and the step collapses (review R26). About 1 pF (16 by 30 um,
* 0.98 pF at typical) holds the line within 7% of DRAIN1's swing. It is also the charge
* that the line being connected takes from VB2 at each LOW edge. Against VB2's 7 pF (Cb2
* here and the mirror's CVB2), the gain_settling bench on the extracted core shows VB2
* drooping by 90 mV at ss_cold (from 1.144 V to 1.054 V, about 0.2 us after the edge,
* above the 1.0 V at which MCR starves and the mirror's start-up sense must not fire), and
* by 139, 150 and 110 mV at tt, ss_hot and ff_cold. A larger line capacitor, or a faster
* switch, would deepen the droop.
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
