Stability sweep with no point in the band
=========================================

The orientation check of the stability bench now requires forward gain to exceed reverse gain by 10 dB inside 2.4 to 2.4835 GHz. With the sweep at 50 points a decade, the log spacing of 4.7 % left no point inside that 3.5 % wide band, and the post script stopped with "no point of the network lies in the band" (``signoff sim signoff/lna.toml stability --corner tt``, schematic). The sweep now runs at 100 points a decade, which puts two points in the band. mu_min read 1.3285 at tt on the schematic with either way of measuring M1's current.
