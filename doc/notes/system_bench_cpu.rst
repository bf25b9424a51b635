Whole-circuit bench over its CPU budget on the extracted core
=============================================================

The whole-circuit bench now starts its first window 2.2 us after the supply ramp, past the 2 us start-up limit, and first held every later code for 0.2 us to 3.0 us. With lna_core, bias_mirror and rail_filter extracted it took 60.4 s of CPU at ss_cold (``signoff sim signoff/lna.toml system --corner ss_cold``), over the 60 s that a bench may take at one corner. Codes 01 and 11 settle within 0.1 us in the same run, while code 10 needs about 0.15 us for DET to recover from sharing its charge with the ATEST pin. Codes 01 and 11 now last 0.12 us and code 10 keeps 0.2 us, so the run ends at 2.84 us and took 55.8 s of CPU at ss_cold with the same gains to 0.01 dB and no failed check.
