.subckt bias_mirror VDD PB VBG VB2 VBD ON ON_B VSS

* diode replica of one M1 finger
XMPR1 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR2 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR3 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR4 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR5 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR6 REPLICA_GATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
XRC CASCODE_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=38

* cascode start-up
XMPS SENSE PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TRACK PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XRT_1 SENSE_SOURCE RT_1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRT_2 RT_1 RT_2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRT_3 RT_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35
XMBOOST VDD SENSE VB2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBYPASS REPLICA_GATE SENSE REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* detector bias
XMPD VBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDD VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* VBG has no clamp of its own. Nothing draws current from it, so the clamp on
* REPLICA_GATE holds it at VSS through RFG.
XMOFF_RG REPLICA_GATE ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_VB2 VB2 ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_VBD VBD ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF_SENSE SENSE ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply filters
* XCRG and XCVBG are two units each, since the MIM generator in Magic draws no side
* above 30 um. Each pair has 0.02 % more area than the single 32 um or 39 um plate.
XCRG_1 REPLICA_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
XCRG_2 REPLICA_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
XRFG REPLICA_GATE VBG VSS sky130_fd_pr__res_high_po w=0.69 l=5.6
XCVBG_1 VBG VSS sky130_fd_pr__cap_mim_m3_1 w=27.58 l=27.58
XCVBG_2 VBG VSS sky130_fd_pr__cap_mim_m3_1 w=27.58 l=27.58
XCCD CASCODE_DIODE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRFC CASCODE_DIODE VB2 VSS sky130_fd_pr__res_high_po w=0.69 l=38.6
XCVB2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCVBD VBD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
