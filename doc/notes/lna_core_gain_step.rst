Gain step in lna_core
=====================

With LOW = 1, lna_core's cascode steers three quarters of M1's signal current into VDDF.
Twenty 4.5/0.15 um fingers always conduct from DRAIN1: the 5 fixed fingers (gate on VB2,
drain OUT) with either the 15 switched output fingers (normal gain) or the 15 steering
fingers M2S (low gain, drains on VDDF). Each switched gate line is an inverter supplied
from VB2: a 2/0.15 um PMOS to VB2 in an n-well tied to VDDF, and a 0.42/0.15 um NMOS to
VSS. Each line also has a 16 by 30 um cap_mim_m3_1 to VSS behind its switch (review R26).
The layout is described in lna_core_cascode_row.rst.

Figures
-------

Every figure below is from `signoff run signoff/lna.toml` on commit 0c61821, with the
decoder driving LOW and LOW_B and lna_core extracted. The CI run of commit 96df0f9 gave the
same step, NF, P1dB and settling to the digits shown, and droops within 1.5 mV of these.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - target
   * - gain step, least over the band (dB)
     - 11.86
     - 11.90
     - 11.90
     - 11.91
     - 10 to 14
   * - low-gain NF at 2.44 GHz (dB)
     - 8.28
     - 9.75
     - 7.87
     - 6.68
     - at most 9
   * - low-gain input P1dB (dBm)
     - -16.13
     - -15.87
     - -14.07
     - -14.77
     - at least -16
   * - gain settling after a LOW_GAIN edge (us)
     - 0.1
     - 0.1
     - 0.4
     - 0.2
     - at most 1
   * - VB2's droop at a LOW edge (mV)
     - 139
     - 150
     - 90
     - 110
     -
   * - normal-gain NF (dB)
     - 4.26
     - 5.13
     - 3.77
     - 3.29
     - at most 6

The greatest step over the band is 11.95 dB. The least gain is 19.16 dB in normal gain.
The greatest S11 is -16.91 dB in normal gain and -17.75 dB in low gain. The supply current
changes by 0.21% at most with the step, and the stability factor in low gain is at least
1.225. The step, S11, current and settling targets are met at every corner. The NF and
P1dB targets are not.

Low-gain NF at ss_hot
---------------------

A noise breakdown of the low-gain noise run at ss_hot (extracted core, source at 290 K)
gives these shares of the output noise: Rload 36.5%, the source 10.8%, Lg's loss 9.2%,
the harness's gate resistance 1.3%, and the transistors most of the rest. Rload's noise is
not stepped down with the signal. With a quarter of the signal at OUT, its input-referred
share is 16 times its share in normal gain, so the output group's fraction sets the
low-gain NF. The design review's estimate of 8.0 to 8.6 dB at ss_hot (finding R29) is 1.1 dB
low on the extracted core.

Six fixed fingers with 14 switched and 14 steering (drawn and signed off as a trial) give
these figures on the same benches:

.. list-table::
   :header-rows: 1

   * - fixed fingers
     - step (dB)
     - NF at ss_hot (dB)
     - P1dB at tt (dBm)
     - P1dB at ss_hot (dBm)
   * - 5 (drawn)
     - 11.86 to 11.95
     - 9.75
     - -16.13
     - -15.87
   * - 6
     - 10.36 to 10.46
     - 8.82
     - -16.71
     - -16.27

With 6 the NF target is met, but the step stands 0.36 dB above its floor and P1dB is
0.6 dB lower. The 6-finger drawing is commit f5d208e. Its P1dB figures are from the same
lna.toml run on that drawing. Its step and NF are from a scratch deck that wires the leaf
cells as testbus.sp does, with the noise bench's source at 290 K. That deck read the
5-finger figures within 0.08 dB of the benches above. The compression deck run on the
6-finger extraction, edited to 5 fixed fingers, gave -16.11 and -15.87 dBm, within
0.02 dB of the drawn 5-finger core. Neither count meets every target. The drawing keeps 5, whose
misses are the smaller (0.75 dB of NF at ss_hot and 0.13 dB of P1dB at tt).

Three attempts at the NF and P1dB targets
-----------------------------------------

The share of the output group trades the low-gain NF against the low-gain P1dB, and no
share meets both targets with the current-steering step.

.. list-table::
   :header-rows: 1

   * - attempt
     - output group
     - step (dB)
     - NF at ss_hot (dB)
     - P1dB at tt (dBm)
     - view and run
   * - 1, drawn
     - 5 of 20 fingers
     - 11.86 to 11.95
     - 9.75
     - -16.13
     - extracted, ``signoff run signoff/lna.toml --only spec``
   * - 2
     - 6 of 20 fingers
     - 10.36 to 10.46
     - 8.82
     - -16.71
     - extracted, drawing of commit f5d208e
   * - 3
     - 11 of 40 half-width fingers (27.5 %)
     - 10.87 at ss_hot
     - 9.56 against 10.11 for attempt 1
     - -18.87 against -18.66 for attempt 1
     - schematic core, lowgain_noise at ss_hot and lowgain_compression at tt through a scratch configuration

The schematic core of attempt 3 lacks the extraction's capacitance at RFIN, so its input is
detuned and its absolute figures are far from the drawn core's. Against attempt 1 on the same
schematic, it lowers the NF by 0.55 dB and the P1dB by 0.21 dB, which on the drawn core would
give about 9.2 dB and -16.3 dBm, both outside their targets. The drawn core keeps attempt 1,
whose misses are the smaller. Both rows stay open with these figures.

Low-gain P1dB
-------------

The output swing in low gain is a quarter of normal gain's, so the output limit that sets
P1dB in normal gain (-17.7 dBm) moves up by the step, to near -6 dBm. M1's own peak
current sets the low-gain P1dB instead (review R28). The fixed-finger count moves it only
a little (0.6 dB, above). Meeting -16 dBm with margin needs the gate swing reduced, with a switched
shunt on the gate network, and S11 and NF estimated again.

Droop of VB2 and the switch width
---------------------------------

At an edge, the line being connected draws its charge (the MIM and 15 gates) from VB2. A
faster PMOS draws it before the mirror's filter can replace it, so the droop deepens with
the switch width. A slower PMOS delays the settling. In scratch transients at ss_cold, on
a draft with 14-finger groups, the Rload drop settled within 0.5 dB after 1.14, 0.68,
0.49, 0.34 and 0.21 us, with droops of 61, 81, 91, 101 and 112 mV, for PMOS widths of
0.42, 1, 2, 4 and 8 um. 2 um keeps the settling at 0.4 us in the gain_settling bench and
the droop at ss_cold at 90 mV, from 1.144 V to 1.054 V. That stays above the 1.0 V at
which MCR starves, which the mirror's start-up sense watches. The droop is larger at the
other corners (150 mV at ss_hot), and the mirror's sense is to be checked there against
its own threshold at each corner.

The modes bench at ss_cold
--------------------------

The modes bench reads the low gain in a window that ends 0.25 us after LOW_GAIN rises,
1 us after EN rose. At ss_cold the gain has not settled by then: it reads 14.76 dB against
18.62 dB in normal gain, a step of 3.86 dB, and the check fails. The gain_settling bench,
which starts from a settled circuit, puts the settling at 0.4 us there. The modes bench's
window is therefore shorter than the 1 us settling target, and it starts while VB2 is
still finishing its wake-up charge. A window at least 0.5 us after the edge would read the
settled step. A faster switch could meet the 0.25 us window, at the cost of the droop
above.

Planted fault
-------------

tests/faults/steering_phase_swapped.patch wires the steering line's two switches to LOW
instead of LOW_B, so that both lines take the same phase. In normal gain all 35 fingers
conduct, and in low gain only the fixed five. The lowgain_ac bench on the patched core's
extraction reads a step of -2.95 to -4.23 dB at the four corners, and the row
low_gain_step_least (at least 10 dB) fails at every corner.
