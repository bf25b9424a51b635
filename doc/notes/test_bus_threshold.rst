Transmission gates that could not pass mid-rail
===============================================

The test bus must pass 0.9 V with under 1 kohm. Standard nfet_01v8 and pfet_01v8 gates, even at 20 um and 40 um, measured about 10 kohm at 0.9 V at ss, -40 C and 1.62 V, because both devices are close to threshold there. The gates now use nfet_01v8_lvt (12 um by 0.15 um) beside pfet_01v8_lvt (24 um by 0.35 um), which measured 973 ohm at ss and -40 C, 542 ohm at ss_hot and 182 ohm at tt. Leakage into ATEST with both gates off stayed under 0.4 nA at ss_hot. The figures come from a scratch testbench of the gates alone on the schematic.
