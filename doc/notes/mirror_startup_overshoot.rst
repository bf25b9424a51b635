Start-up overshoot of the mirror
================================

In the first mirror, MBOOST's gate was REPLICA_GATE, and nothing gave the replica's PMOS current a path while VB2 was still below the threshold of MCR. That current then drove REPLICA_GATE, VBG and M1's gate toward VDD (1.44 V at ss_cold against 0.82 V settled), and M1 carried 2.7 times its settled current once M2 turned on. The startup bench on the schematic read a peak_ratio of 2.71 at ss_cold, 2.24 at tt, 2.11 at ss_hot and 2.63 at ff_cold.

The repair adds a sense node. SENSE is pulled up from PB by MPS (1 um by 1 um) and pulled down by MSENSE (0.42 um by 0.15 um), whose gate is VB2, so SENSE is high only while VB2 is low. SENSE drives MBOOST, which charges VB2 from VDD, and MBYPASS (2.25 um by 0.15 um) across MCR, which keeps MDR a diode while MCR is off. A fifth clamp holds SENSE at VSS in power-down. In operation SENSE rests within 10 mV of VSS, both devices are cut off, and MPS adds 1.5 uA, so the mirror draws 66.8 uA at tt. Holding REPLICA_GATE alone was not used, because it also stops MBOOST and leaves VB2 to the cascode diode branch.

The replica's loop is unchanged, and its phase margin stays at 115 degrees at every corner (loops bench on the schematic). The startup bench on the schematic then reads the following.

======== ======= ======= ============ ==========
corner   ramp_us zero_us fast_ramp_us peak_ratio
======== ======= ======= ============ ==========
tt       0.12    0.21    0.36         1.03
ss_hot   0.26    0.49    0.47         1.08
ss_cold  0.39    0.30    0.54         1.04
ff_cold  0.03    0.19    0.28         1.01
======== ======= ======= ============ ==========

This threshold sense misses a supply dip with EN high that leaves VB2 partly charged. SENSE now compares VB2 with a tracking copy of MCR and drives a PMOS boost, as the note on the brown-out sense of the mirror describes.
