.subckt rail_filter VDD VDDF VSS

* About 244 ohm and 120 pF at tt, extracted, give 29 ns, so the low resistor of ff_cold
* (about 200 ohm, with 116 pF) still passes less than a fourteenth of a 100 MHz ripple, while
* the drop stays near 0.21 V at the core's current.
XR VDD VDDF sky130_fd_pr__res_generic_po w=10 l=50

* stacked MIM, 47 pF
* Each cap_mim_m3_2 sits over a cap_mim_m3_1 of the same side, and 16 units of 27 um fill
* a 112 um square. The lower capacitor's top plate is met4 (VDDF) and the upper one's is
* met5 (VSS), so their terminals are listed the other way round.
XC_1 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_2 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_3 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_4 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_5 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_6 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_7 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_8 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_9 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_10 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_11 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_12 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_13 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_14 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_15 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC_16 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCS_1 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_2 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_3 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_4 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_5 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_6 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_7 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_8 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_9 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_10 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_11 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_12 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_13 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_14 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_15 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27
XCS_16 VSS VDDF sky130_fd_pr__cap_mim_m3_2 w=27 l=27

* MOS capacitance under the array, 70 pF
* VDDF on the gates holds the channels in strong inversion, near 7.9 fF/um2 of gate, at every
* corner and in power-down, and with drains, sources and body on VSS no junction or channel
* carries current. 4 um fingers keep the channel's own RC corner in the GHz range. Eight
* rows of 26 fingers, and 13 beside the resistor in the bottom row.
XM_1 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_2 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_3 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_4 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_5 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_6 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_7 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_8 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=260 L=4 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
XM_9 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 W=130 L=4 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06

.ends
