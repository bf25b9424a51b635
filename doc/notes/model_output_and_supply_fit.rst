Model output and supply path fitted from the wrong ripple
=========================================================

The first cut of the model bench fitted the output resistance and capacitance from the node balance at OUT over the supply sweep, with the core current taken as constant. On the extracted core at tt (``signoff sim signoff/lna.toml model --corner tt``) that gave an output capacitance of -45 fF, because the core's current follows the supply ripple. The output admittance was then taken from an AC run with a current injected into OUT, which gave 240.7 ohm and 83.0 fF, and a real core current per volt of VDD ripple was fitted to what the load left over. That coupling came out at -0.20 uS and left the model's supply rejection at 26.23 dB against 26.33 dB for the transistors.

The current that the load leaves over between 100 and 200 MHz follows VDDF's ripple in phase, as the cascode's output conductance does. The model now splits the output conductance into the load to VDDF and a conductance to ground fitted from the supply sweep, and drops the supply coupling. At tt the load is 244.4 ohm, close to the drawn Rload of about 243 ohm, the conductance to ground is 63.2 uS, and the model's rejection reads 26.37 dB against 26.33 dB for the extracted core in the same run.
