Gain-ready wake-up from a windowed tone
=======================================

The wake bench raises EN from a settled power-down and reads the gain and M1's current in windows of 12 periods of a -40 dBm tone, one every 50 ns from EN's edge until 2.2 us after it. The last window gives the settled values. The amplifier is ready from the first window after which M1's current stays within 5 % and the gain within 0.2 dB of their settled values.

The tone is a PWL with 8 samples a period, repeated with ``r=`` and delayed with ``td=``, so that its corners hold the step fine inside a window while the maximum step between windows is 2 ns. ngspice honours both options, but it cuts the integration order to one after every breakpoint and restarts the step at a tenth of the interval. Each sample therefore costs about four time points. With 14 samples a period (29 ps) the bench took 38,466 time points and 48 s of CPU at tt. With 8 samples it takes about 24,000 time points (420 in each window and 85 between windows).

The absolute gain depends on the sample count, because of the first-order steps after each breakpoint and the interpolation of OUT between time points. With EN settled at tt the same window read 19.86, 20.12 and 20.25 dB at 4, 8 and 16 samples a period. At ss_cold, 1.0 us after EN's edge, the wake bench reads 19.67 dB where the modes bench (a sine at a fixed 30 ps step, 20 periods) reads 19.62 dB. The offset is the same in every window, so it cancels in the ready times. The post script reads only the last six periods of each window, because the input network rings up over the first ones, and reading the last eight instead lowers every window by about 0.01 dB.

Results of ``signoff sim signoff/lna.toml wake --corner X`` on commit 5d1d2c9, with lna_core, bias_mirror and rail_filter extracted and the other cells from their schematics. The analysis time is ngspice's own CPU time from the run's log, and the command time is the user and system time of the whole command.

======= ======== ================ ============= ============ =========== ============ ==========
corner  ready_us current_ready_us gain_ready_us settled gain time points analysis (s) command (s)
======= ======== ================ ============= ============ =========== ============ ==========
tt      0.50     0.45             0.50          20.11 dB     24,046      27.1         36.3
ss_cold 0.75     0.65             0.75          19.72 dB     24,015      30.4         39.7
ss_hot  0.75     0.55             0.75          19.85 dB     23,987      30.9         41.3
ff_cold 0.40     0.35             0.40          20.61 dB     24,080      32.3         42.0
======= ======== ================ ============= ============ =========== ============ ==========

The gain sets the ready time at every corner. At ss_cold it is still 0.68 dB low 0.6 us after EN's edge, when the current is 5.1 % low, and it creeps up by another 0.05 dB between 1.0 and 2.2 us while VB2 finishes charging through its filter.
