Loop probes injecting together
==============================

The first loop bench opened the beta multiplier and the diode replica in the same netlist and drove both probe sources in one AC run. The replica's return ratio then read -18 dB with a phase of 180 degrees at 1 kHz (``signoff sim`` of the loop bench at tt, schematic), because the beta multiplier's injection moves PB and with it the replica's PMOS current. Each probe now has its own AC run, with the other probe's magnitude set to zero by alterparam, and the replica loop reads 47 dB at 1 kHz with a phase margin of 115 degrees at tt on the schematic.
