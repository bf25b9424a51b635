Whole-circuit bench loaded the detector
=======================================

The system bench first modelled the tester as 0.9 V through 100 kohm in every code. In code 10 that pull dragged DET up and cut the detector off, although ATEST still read well apart from 0.9 V.

The tester now holds ATEST at 0 V through 100 ohm while VDD comes up, and is otherwise a 10 Mohm voltmeter on a 2 pF line. Its 0.9 V hold closes only inside code 01, 20 ns after the code edge, and opens 5 ns before the next one, because the IP clamps ATEST to VSS in codes 00 and 11. The bench reads the hold's current to check that the replica reaches ATEST in code 01, and ATEST's level to check the clamp in codes 00 and 11.
