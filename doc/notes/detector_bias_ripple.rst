Supply ripple through the detector's bias
=========================================

VBD first had no decoupling. In the supply bench at tt on the schematic, ripple on it reached OUT backwards through the detector's coupling capacitor, 10 to 30 dB below OUT's own ripple above 500 MHz, which spends much of the budget for paths other than the rail. A 1 pF MIM capacitor from VBD to VSS in bias_mirror removed that path from the same bench's breakdown.
