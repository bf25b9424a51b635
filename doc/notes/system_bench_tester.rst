Whole-circuit bench loaded the detector
=======================================

The system bench first modelled the tester as 0.9 V through 100 kohm in every code. In code 10 that pull dragged DET up and cut the detector off, although ATEST still read well apart from 0.9 V. The tester is now a 0.9 V hold through 100 ohm, opened in code 10 to leave a 10 Mohm voltmeter and the pin's 0.5 pF. The bench reads the hold's current to check that the replica reaches ATEST in code 01 and that the bus is isolated in codes 00 and 11.

The same bench first took 110 s of CPU at tt on the schematic with a 20 ps step over 3.5 us. With the supply ramp at 0.2 us, code windows of 0.2 us after 1 us of settling, a 30 ps step and the default reltol, it takes about 43 s at tt and reads the tone's gain about 0.1 dB under the ac bench's, both on the schematic.
