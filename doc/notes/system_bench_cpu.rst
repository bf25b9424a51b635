Whole-circuit bench over its CPU budget
=======================================

Each bench must stay under 60 s of CPU at one corner on one thread. The whole-circuit bench (system) misses that budget.

The bench runs about 3 us at a fixed step of 30 ps, which a 2.44 GHz tone needs for 13.7 points a period. With lna_core, bias_mirror and rail_filter extracted, it first took 60 s of CPU at ss_cold while its later codes were held for 0.2 us to 3.0 us. Codes 01 and 11 settle within 0.1 us, so they were cut to 0.12 us. Code 10 lasts 0.4 us, because DET recovers from the tester's line over 0.2 to 0.3 us at the slow corners.

The routed decoder then added 64 transistors and about 150 small capacitors of its extracted kit cells against the 16 transistors of the earlier transistor-level decoder. The cost lies in the devices that ngspice evaluates at each time point, not in the step: runs of the first 0.4 us of the deck at tt took the same 13,345 time points and within 2 % of the same iterations with the decoder's outputs tied off (6.1 s), without its port buffers (9.7 s) and as built (12.8 s). The port buffers stay, because they are the flow's own interface to the gate loads of the bus and the bias switches.

Power-down and wake-up with a tone run in a deck of their own (modes), so that the system bench does not grow. The CPU time of every bench at tt is listed in the note on the benches' CPU times. CI runs the corners in parallel, so the system bench adds about two minutes of wall time.
