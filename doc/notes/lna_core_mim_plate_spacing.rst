MIM bottom plates too close in lna_core
=======================================

The first drawing of lna_core placed the row of VB2 decoupling capacitors 0.64 um above the row of Cdc units, measured between their met3 bottom plates. KLayout's deck reported two capm.2b errors, because bottom plates of different capacitors must be at least 1.2 um apart.

The rows now sit at a pitch of 33.1 um and the columns at 31.7 um, which leaves at least 1.24 um between separate bottom plates. The plates of the three VB2 units, which share VSS, are joined on met3 instead. The drc check of the lna_core configuration then found no violation in either deck.
