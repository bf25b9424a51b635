Input match moved by the estimated wire load
============================================

Estimated wire loads of 8 fF at RFIN and 5 fF at M1's gate, added with the smaller Rgb, detuned the input. The ac bench read S11 of -10.8 dB at tt on the schematic with the gate inductor at 22 nH. A sweep of the inductor (19.5 to 21.5 nH, ac bench at tt, schematic) put the best match at 20.5 nH with S11 of -17.5 dB, and the harness now uses that value.
