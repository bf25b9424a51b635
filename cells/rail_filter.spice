.subckt rail_filter VDD VDDF VSS

* About 244 ohm and 132 pF at tt, extracted, give 32 ns, so the low resistor and capacitor of ff_cold
* (about 200 ohm and 118 pF) still pass less than a fifteenth of a 100 MHz ripple, while
* the drop stays near 0.23 V at the core's current.
XR VDD VDDF sky130_fd_pr__res_generic_po w=10 l=50

* 70 units of 30 um make up the 132 pF. Plates stay at 30 um because the MIM generator
* in Magic draws no larger side, and the KLayout deck of the kit sets no upper limit.
XC_1 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_2 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_3 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_4 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_5 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_6 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_7 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_8 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_9 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_10 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_11 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_12 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_13 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_14 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_15 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_16 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_17 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_18 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_19 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_20 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_21 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_22 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_23 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_24 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_25 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_26 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_27 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_28 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_29 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_30 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_31 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_32 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_33 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_34 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_35 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_36 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_37 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_38 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_39 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_40 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_41 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_42 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_43 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_44 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_45 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_46 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_47 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_48 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_49 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_50 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_51 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_52 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_53 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_54 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_55 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_56 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_57 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_58 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_59 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_60 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_61 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_62 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_63 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_64 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_65 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_66 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_67 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_68 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_69 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_70 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
