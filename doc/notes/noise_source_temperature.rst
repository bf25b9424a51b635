Noise source resistor not at 290 K
==================================

The noise bench first set the source resistor with an instance temperature of 16.85 C. In ngspice 45 that adds the nominal temperature, and the noise bench's 50 ohm pad read 3.397 dB instead of 3.010 dB at tt on the schematic. The bench now sets each resistor's dtemp to 16.85 C less the corner's temperature, and the pad reads 3.0103 dB at -40, 27 and 85 C in the same bench. The bench prints no noise figure when the pad is more than 0.02 dB from 3.0103 dB.
