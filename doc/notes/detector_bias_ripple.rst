Supply ripple through the detector's bias
=========================================

VBD first had no decoupling. Supply ripple on it reached OUT backwards through the detector's coupling capacitor, 10 to 30 dB below OUT's own ripple above 500 MHz, which spends much of the budget for paths other than the rail. A 1 pF MIM capacitor from VBD to VSS in bias_mirror removed that path from the supply bench's breakdown.
