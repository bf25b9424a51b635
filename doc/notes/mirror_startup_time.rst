Start-up time of the bias at ss_cold
====================================

The start-up time at ss_cold has three parts. The reference restarts, VB2 and VBG charge side by side while SENSE holds MBOOST and MBYPASS on, and M1's gate then charges through Rgb into Cdc. The budget is 1.2 us, of which 0.15 us is for the reference, 0.5 us for VB2 and VBG and 0.35 us for the gate tail.

The parts below are taken from a copy of the startup bench's 0.2 us ramp that also saves PB, VBG and M1's gate, at ss_cold. The reference part ends when PB is within 5 mV of its settled value, the charging part when VBG is within 10 mV, and the tail when M1's current is within 5 % of its settled value, which is the bench's fast_ramp_us. Each time is counted from the end of the ramp. The first column has every cell from its schematic, and the second has the drawn bias_mirror extracted with the other cells from their schematics.

===================== ========= =============
part                  schematic mirror drawn
===================== ========= =============
reference restart     0.11 us   0.11 us
VB2 and VBG charging  0.21 us   0.22 us
gate tail             0.22 us   0.21 us
total                 0.54 us   0.54 us
===================== ========= =============

The 1 us ramp and the restart from zero current are shorter at ss_cold (ramp_us 0.39 us and zero_us 0.30 us, the startup bench on the schematic), because the reference is already up when the 1 us ramp ends. VB2 itself settles more slowly than M1's current. It is still about 50 mV low 0.8 us after the ramp, since its last part charges through RFC from the cascode diode, but M2 and MCR see the same VB2, so M1's current follows the replica.
