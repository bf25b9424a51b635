Input match moved by the extracted core
=======================================

With lna_core drawn and extracted, the ac bench at tt read S11 of -4.9 dB at the top of the band and a least gain of 18.3 dB, with the harness's gate inductor of 20.5 nH. The schematic without its wire estimates read -10.1 dB and 21.9 dB in the same bench.

The extraction adds capacitance at the input. Cdc's two bottom plates put 35 fF between RFIN and the substrate, and the gate net gains 16.7 fF to ground and 5.0 fF to M1's drain, which the Miller effect roughly doubles. An AC probe at RFIN at 2.44 GHz, in a copy of the ac deck with the gate inductor replaced by a 0 V source, read 256 fF on the extracted core against 193 fF on the schematic. The resonance with 20.5 nH then falls below the band.

A sweep of the gate inductor on the extracted core (`signoff sim signoff/lna_core.toml ac --corner tt --at lg=...`) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Lg (nH)
     - least gain (dB)
     - greatest S11 (dB)
   * - 16.0
     - 20.82
     - -13.58
   * - 16.4
     - 20.73
     - -16.53
   * - 16.6
     - 20.67
     - -18.40
   * - 16.8
     - 20.61
     - -16.81
   * - 17.0
     - 20.53
     - -15.35
   * - 18.0
     - 20.04
     - -10.25
   * - 19.0
     - 19.41
     - -7.37
   * - 20.5
     - 18.34
     - -4.89

At 16.6 nH the same bench read the following at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - least gain (dB)
     - greatest S11 (dB)
   * - tt
     - 20.67
     - -18.40
   * - ss_hot
     - 20.42
     - -16.57
   * - ss_cold
     - 20.28
     - -17.69
   * - ff_cold
     - 21.15
     - -16.48

16.6 nH is just below the 17 to 24 nH that the budget gives for Lg, because the input capacitance was near the top of its 180 to 260 fF budget. The core was then redrawn with one Cdc unit whose bottom plate faces a tapped li shield, which leaves about 236 fF at RFIN, and a sweep of the same kind put the best S11 within 17.6 to 18.0 nH at every corner. The harness holds 18 nH, and the datasheet gives the noise figure and S11 with it.
