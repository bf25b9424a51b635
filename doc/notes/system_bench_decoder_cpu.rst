Whole-circuit bench slower with the routed decoder
==================================================

The routed decoder has 64 transistors against the 16 of the hand-written one, 36 of them in its six port buffers, and its extracted kit cells add about 150 small capacitors. ngspice was run directly on the run folders of ``signoff sim signoff/lna.toml system --corner tt`` for both decoders, one after the other. It took 89 s against 67 s of wall time, about a third more. Under ``signoff sim``, which runs one thread, the bench took 100 s to 111 s of CPU at tt and 100 s at ss_cold with the routed decoder, and 76 s at tt with the hand-written one in the same session. Each bench must stay under 60 s of CPU at one corner. The machine was shared with other runs during these measurements, which also put the hand-written decoder over 60 s, so the absolute times are high. The gains and checks are unchanged (20.66 dB and no failed check at tt, 20.261 dB at ss_cold).

No fix has been applied. Leaving out the port buffers (DONT_BUFFER_PORTS = 1 in flow/config.mk) would remove 36 of the 64 transistors. Shortening the bench's code windows again is the other way to recover the time.

The cost lies in the number of devices that ngspice evaluates at each time point, not in the time step. The first 0.4 us of the bench's deck at tt was run by hand in ngspice, one run after another, from the run folder of ``signoff sim signoff/lna.toml system --corner tt``. Every variant took the same 13,345 time points and within 2% of the same iterations. The transient took 6.1 s with the decoder's outputs tied to their off levels, 9.7 s with the routed decoder less its port buffers, and 12.8 s with the routed decoder as built. The whole bench then took 104 s of CPU at tt under ``signoff sim``.

The port buffers stay, because they are the flow's own interface to the test bus's gate loads, and removing them would still leave the bench near 70 s. The bench's windows are already as short as its checks allow, and its first window opens at the start-up limit. The system bench therefore misses the architecture's budget of 60 s of CPU for one bench at one corner, and takes about 105 s. CI runs the four corners in parallel, so the bench adds under two minutes of wall time against the 30 minutes that CI may take.
