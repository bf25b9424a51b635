Detector buffer on the test bus
===============================

In code 10 a low-threshold PMOS follower (300 um by 1 um, in a well of its own on ATEST) drives ATEST from DET. Its drain is cut by an NMOS that conducts in code 10 only, and its pull-up (120 um by 0.35 um) is a mirror of its own, whose input leg (a 10 um diode, 40 squares of res_high_po and an NMOS switch) is closed by EN_DET and whose gate is pulled to VDD outside code 10. The cases below were met on the way.

Pull-up fed from PB
-------------------

The first buffer took its pull-up current from PB (twelve 10/0.5 fingers, about 250 uA at tt) through a low-threshold PMOS switch on the ATEST side, driven from EN_DET through an inverter in the cell. The system bench at tt on the schematic (branch detbus before commit 32e6028) met its checks, but against the same bench without a buffer two figures moved:

========================================== ================ ==================
figure                                      without buffer   PB-fed pull-up
========================================== ================ ==================
code_01_tester_ua                           84.60            86.05
code_10_bias_drift_pct_per_us               0.0055           -1.319
========================================== ================ ==================

The switch's subthreshold leakage reached ATEST in code 01 and added to the replica's current, and closing the switch kicked PB through the pull-up's gate-drain overlap, so that M1's current was still moving 0.35 us into code 10. A standard-threshold switch does not conduct at ss_cold, where its source sits only about 1 V above its gate. The pull-up is now a mirror of its own, switched at its input leg, so PB carries nothing of the buffer and the device on ATEST is a standard pfet held off by its gate. The same bench on commit 32e6028 with the test bus extracted reads 0.0002 % per us in code 10.

Follower too slow for the tester's CPU budget
---------------------------------------------

The tester bench first read ATEST 0.4 us after the tone started, with ngspice's step left to the truncation error. It took 85 s of CPU at tt on the schematic, nearly all of it in the tone (31,240 time points). With a 200 um follower at 250 uA the line's time constant is 70 to 78 ns at 150 pF, so the tone could not be cut much shorter without the reading lagging DET. The follower is now 300 um wide at 280 to 660 uA at the four corners, a time constant of 30 to 50 ns, the tone lasts 0.2 us and trtol is 20, so the run takes about 10,000 time points and 40 s of CPU at each corner with one other simulation beside it.

Follower gain
-------------

A 40 um by 0.35 um follower at 85 uA had a small-signal gain of 0.915 on a testbench of the buffer alone (schematic, tt), which reads the detector's shift 8.5 % low, 0.39 dB of the gain estimate. Its output conductance was 9 % of its gm. At 1 um the output conductance is about 1 % of gm, and the gain with the pull-up's own conductance is 0.97 at every corner.

Code 01 after the follower's kick
---------------------------------

The follower's gate, about 2.5 pF of channel while ATEST is held at 0.9 V, couples DET to ATEST. When the hold closes, DET is pushed up and relaxes through the hold resistor, and the gate capacitance passes that relaxation to the tester as current. The system bench on commit 32e6028 (tt, test bus extracted) reads 87.35 uA after 0.1 us of hold against 84.48 uA at DC (testbus bench), 3.4 % high. The tester bench reads 84.56 uA after 0.57 us of hold at tt, so the replica's current is to be read at least 0.5 us after the hold closes.

Largest tester line
-------------------

The tester bench was run with its line parameter swept, one corner at a time, on commit 0940982 of the test bus's branch with the test bus extracted, before the REP hold was added. With the bench's waits the gain estimate read -0.89, -0.95 and -1.03 dB at 220, 230 and 240 pF at ss_hot, the worst corner, and -0.77, -0.98 and -1.33 dB at 200, 240 and 300 pF at ss_cold. The estimate therefore holds within 1 dB up to about 230 pF, and a longer line needs longer waits.

