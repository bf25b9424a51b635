Model P1dB read high by the fit's own simulation
================================================

The compression fit integrates OUT in Python with VDDF held and the mixer load taken as a fixed capacitance of 45.8 fF. Fitted that way alone, the model read an input P1dB of -18.20 dBm against -18.62 dBm for the extracted core at tt (``signoff sim signoff/lna.toml model --corner tt``). At -16 dBm the fit's simulation lowered OUT's mean by 0.206 V, while the same model in ngspice lowered it by 0.232 V with a fixed 45.8 fF in place of the mixer and by 0.230 V with the mixer transistors. The difference stays with a linear mixer. The rail filter's time constant of about 32 ns lets VDDF sag under the rectified current during the 8.2 ns run, which the fit's simulation leaves out.

The bench now runs the first fitted model through the compression deck, adds the difference in gain drop and shift at each level to the fit's simulation and fits again. In the model record of this commit (``make model-records``) the model reads -18.74, -18.98, -17.77 and -17.35 dBm at tt, ss_hot, ss_cold and ff_cold, against -18.62, -18.73, -18.04 and -17.78 dBm for the extracted core.
