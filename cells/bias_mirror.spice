.subckt bias_mirror VDD PB VBG VB2 VBD ON ON_B VSS

* diode replica of one M1 finger
* six 10/1 fingers of the reference's PMOS unit give one M1 finger's current, 42 uA at tt
XMPR1 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR2 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR3 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR4 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR5 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR6 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MCR is one M2 finger and MDR one M1 finger, each the centre of a row of nine with
* four shared-diffusion dummies a side, so their stress matches the core's rows
XMCR REPLICA_GATE VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR REPLICA_DRAIN REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY1 REPLICA_DRAIN VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY2 REPLICA_DRAIN VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY3 REPLICA_DRAIN VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY4 REPLICA_DRAIN VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY5 REPLICA_GATE VB2 REPLICA_GATE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY6 REPLICA_GATE VB2 REPLICA_GATE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY7 REPLICA_GATE VB2 REPLICA_GATE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMCR_DUMMY8 REPLICA_GATE VB2 REPLICA_GATE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY1 REPLICA_DRAIN REPLICA_GATE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY2 REPLICA_DRAIN REPLICA_GATE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY3 REPLICA_DRAIN REPLICA_GATE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY4 REPLICA_DRAIN REPLICA_GATE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY5 VSS REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY6 VSS REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY7 VSS REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMDR_DUMMY8 VSS REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83

* cascode bias
* MDC runs at the current density of an M2 finger and RC drops the intended M1
* drain voltage, so VB2 less one M2 gate-source voltage lands near 0.4 V.
* three fingers give half the replica current, for half an M2 finger in MDC
XMPC1 CASCODE_DIODE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2 CASCODE_DIODE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC3 CASCODE_DIODE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDC CASCODE_DIODE CASCODE_DIODE CASCODE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY1 CASCODE_DIODE CASCODE_DIODE CASCODE_DIODE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY2 CASCODE_DIODE CASCODE_DIODE CASCODE_DIODE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY3 CASCODE_DIODE CASCODE_DIODE CASCODE_DIODE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY4 CASCODE_DIODE CASCODE_DIODE CASCODE_DIODE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY5 CASCODE_SOURCE CASCODE_DIODE CASCODE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY6 CASCODE_SOURCE CASCODE_DIODE CASCODE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY7 CASCODE_SOURCE CASCODE_DIODE CASCODE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
XMDC_DUMMY8 CASCODE_SOURCE CASCODE_DIODE CASCODE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.3713 as=0.3713 pd=2.58 ps=2.58
* 55 squares carry MDC's 21 uA at 0.38 V at tt
XRC CASCODE_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=38

* cascode start-up
* SENSE rises when VB2 falls below TRACK, the gate of a diode-connected copy of MCR
* standing on SENSE_SOURCE. RT holds SENSE_SOURCE near MDR's saturation voltage less the
* gate-source voltage that the copy saves at its lower current, so TRACK sits where MCR
* would starve MDR (0.97 V at ss_cold against 1.14 V settled). RT's drop is the reference
* current times a res_high_po, which follows the overdrive of the constant-gm bias. SENSE
* drives MBYPASS, which shorts MCR so that MDR stays a diode and REPLICA_GATE can't run
* toward VDD, and through an inverter (SENSE_B) the PMOS MBOOST, which charges VB2 from VDD
* right up to TRACK. In operation SENSE rests at SENSE_SOURCE, below REPLICA_DRAIN, so
* MBYPASS is off and SENSE_B sits at VDD. In power-down the SENSE clamp holds SENSE_B at
* VDD, so MBOOST needs no clamp of its own.
* equal 1/1 pull-ups, about 1.5 uA each, so that the comparison trips at VB2 = TRACK
XMPS SENSE PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TRACK PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* full MCR fingers in rows like MCR's, for the same threshold, bin and stress
XMTR TRACK TRACK SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE SENSE VB2 SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY1 TRACK TRACK TRACK VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY2 TRACK TRACK TRACK VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY3 TRACK TRACK TRACK VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY4 TRACK TRACK TRACK VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY5 SENSE_SOURCE TRACK SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY6 SENSE_SOURCE TRACK SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY7 SENSE_SOURCE TRACK SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMTR_DUMMY8 SENSE_SOURCE TRACK SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY1 SENSE VB2 SENSE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY2 SENSE VB2 SENSE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY3 SENSE VB2 SENSE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY4 SENSE VB2 SENSE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY5 SENSE_SOURCE VB2 SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY6 SENSE_SOURCE VB2 SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY7 SENSE_SOURCE VB2 SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
XMSENSE_DUMMY8 SENSE_SOURCE VB2 SENSE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83
* 105 um of the narrowest res_high_po drops 0.26 V at ss_cold and 0.31 V at tt
XRT_1 SENSE_SOURCE RT_1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRT_2 RT_1 RT_2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRT_3 RT_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35
* 80 uA at ss_cold with VB2 near TRACK charges VB2's 8 pF to the hand-off within about 0.1 us
XMBOOST VB2 SENSE_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a strong PMOS over a long NMOS puts the inverter's threshold at 0.74 to 1.06 V, well above
* SENSE's resting level and its peak at a LOW_GAIN edge
XMINVP SENSE_B SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN SENSE_B SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half an MCR finger carries the replica current with SENSE at VDD
XMBYPASS REPLICA_GATE SENSE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* detector bias
* a quarter finger feeds the 4/1 diode, whose voltage sits near the detector's threshold
XMPD VBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDD VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* VBG has no clamp of its own. Nothing draws current from it, so the clamp on
* REPLICA_GATE holds it at VSS through RFG. TRACK needs none: MPT is off with PB at
* VDD, and MTR and RT discharge it.
* minimum devices, since they only discharge the lines and must leak little at 85 C
XMOFF_RG REPLICA_GATE ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_VB2 VB2 ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_VBD VBD ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_SENSE SENSE ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply filters
* XCRG and XCVBG are two units each, since the MIM generator in Magic draws no side
* above 30 um. Each pair has 0.02 % more area than the single 32 um or 39 um plate.
* 2 pF on REPLICA_GATE sets the replica loop's dominant pole
XCRG_1 REPLICA_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
XCRG_2 REPLICA_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
* 2.6 kohm into 3 pF filters the replica's noise and ripple to VBG near 20 MHz
XRFG REPLICA_GATE VBG VSS sky130_fd_pr__res_high_po w=0.69 l=5.6
XCVBG_1 VBG VSS sky130_fd_pr__cap_mim_m3_1 w=27.58 l=27.58
XCVBG_2 VBG VSS sky130_fd_pr__cap_mim_m3_1 w=27.58 l=27.58
* 1 pF on the cascode diode, then 18 kohm into 1.5 pF on VB2 near 6 MHz
XCCD CASCODE_DIODE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRFC CASCODE_DIODE VB2 VSS sky130_fd_pr__res_high_po w=0.69 l=38.6
XCVB2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 1 pF holds VBD against the detector's coupling
XCVBD VBD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
