Slow start-up through the gate bias network
===========================================

The first core had Rgb at about 80 kohm (res_high_po, 0.35 um by 80 um) and Cdc at 3.6 pF. After the reference settled, M1's gate still followed VBG with a time constant near 0.3 us, and M1's current needs about five time constants to come within 5 %. The startup bench read ramp_us of 1.14 us at tt, 1.45 us at ss_hot and 1.84 us at ss_cold, inside the 2 us limit but over the 1 us budget (`signoff sim` of the startup bench on the schematic, each corner).

Rgb was cut to about 30 kohm (0.35 um by 30 um), which brings Rgb x Cdc near 0.1 us. It adds about 4 ohm of real part at RFIN and less than 0.1 to the noise factor. The startup bench then read ramp_us of 0.81 us and zero_us of 0.83 us at tt on the schematic. The VB2 decoupling in the core was kept, because without it the path from VDD through the test bus junctions, REP and M2R's Cgd onto VB2 comes within 13 dB of the output ripple.

In the drawn core Cdc is one MIM unit of 27 um, 1.66 pF at ss_cold, and Rgb is 33.0 kohm there, so Rgb x Cdc is 55 ns at ss_cold, inside the 60 ns that the start-up budget allows. The start-up and wake-up times with it are listed in the datasheet.
