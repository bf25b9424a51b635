Reference current spread from small beta-multiplier devices
===========================================================

The beta multiplier's NMOS pair was first drawn at M1's 0.3 um length. A 20-sample mismatch run of the testbus bench on the schematic (`signoff sim` with --samples 20) showed a core-current sigma of 13 %, which moves every gain and headroom figure with it. The pair is now 3 um by 0.6 um, four times the gate area, and the same run gave 6.4 %. The corner currents did not change.
