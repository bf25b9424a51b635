Whole-circuit bench slower with the routed decoder
==================================================

The routed decoder has 64 transistors against the 16 of the hand-written one, 36 of them in its six port buffers, and its extracted kit cells add about 150 small capacitors. ngspice was run directly on the run folders of ``signoff sim signoff/lna.toml system --corner tt`` for both decoders, one after the other. It took 89 s against 67 s of wall time, about a third more. Under ``signoff sim``, which runs one thread, the bench took 100 s to 111 s of CPU at tt and 100 s at ss_cold with the routed decoder, and 76 s at tt with the hand-written one in the same session. Each bench must stay under 60 s of CPU at one corner. The machine was shared with other runs during these measurements, which also put the hand-written decoder over 60 s, so the absolute times are high. The gains and checks are unchanged (20.66 dB and no failed check at tt, 20.261 dB at ss_cold).

No fix has been applied. Leaving out the port buffers (DONT_BUFFER_PORTS = 1 in flow/config.mk) would remove 36 of the 64 transistors. Shortening the bench's code windows again is the other way to recover the time.
