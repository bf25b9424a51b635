Cascode bias too low for M1's headroom
======================================

The first bias placed VB2 near 1.0 V. With M2 needing about 0.8 V of gate-source voltage, including body effect, M1's drain sat near 0.2 V and the compression bench read a P1dB of about -26 dBm at tt on the schematic, close to the -28 dBm limit. The VB2 generator in bias_mirror now runs a diode at an M2 finger's current density over a res_high_po drop, which puts VB2 at 1.20 V at tt and M1's drain at about 0.40 V. The compression bench then read a P1dB of -19.3 dBm at tt on the schematic.
