Brown-out sense of the mirror
=============================

The sense stage that repaired the start-up overshoot raised SENSE only while VB2 was below one NMOS threshold. A supply dip with EN high can leave VB2 above that threshold but below the level that MCR needs, and then MCR starves while the boost and the bypass stay off. The startup bench now dips the supply after its other phases (to 1.2 V for 2 us, to 0.9 V for 2 us and to 0.6 V for 3 us, 0.1 us edges, each from a settled state), and signoff/startup_sf.toml runs it at sf, 85 C, 1.62 V with high resistance and capacitance (sf_hot). With the threshold sense, drawn and extracted, and the other cells as in signoff/lna.toml, the bench read the following at sf_hot. The dip to 0.9 V left VB2 on its capacitors above the old threshold, REPLICA_GATE ran up and M1 overshot after the supply recovered.

=================== ============ ==============
figure              threshold    tracking sense
=================== ============ ==============
high_dip_peak_ratio 1.005        1.005
mid_dip_peak_ratio  1.517        1.020
low_dip_peak_ratio  1.531        1.013
zero_peak_ratio     1.440        1.011
peak_ratio          1.531        1.020
ramp_us             0.48         0.36
zero_us             0.70         0.43
fast_ramp_us        0.42         0.55
sense_settled_v     0.005        0.316
=================== ============ ==============

The first column is from ``signoff sim signoff/startup_sf.toml startup --corner sf_hot`` with the threshold sense in bias_mirror and the startup bench with its dips, and the second from ``signoff run signoff/startup_sf.toml`` on commit 27a32dc, which ends SIGNOFF PASS.

Sense stage
-----------

MCR starves when VB2 falls below MDR's saturation voltage plus MCR's own gate-source voltage, so SENSE now compares VB2 with TRACK, the gate of a diode-connected copy of MCR (MTR) that stands on SENSE_SOURCE. MSENSE, a second copy with its gate on VB2, shares SENSE_SOURCE, and MPS and MPT feed the two copies with equal currents from PB, so SENSE rises when VB2 falls below TRACK. RT (three 0.35 by 35 um res_high_po units in series) carries both currents to VSS. The copies run at about 1.5 uA on a full 4.5 um finger, some 28 times below MCR's current density, and RT's drop makes up the gate-source voltage that they save. Because RT's drop is the reference current times a res_high_po, it follows the overdrive of the constant-gm bias over the corners. Full fingers in rows like MCR's were chosen over narrow devices: the gate-source voltage of a 0.42 um copy at the same current came within 10 mV of MCR's at ss_cold but was 180 mV lower at sf_hot, since that width falls in another model bin.

In operation SENSE rests at SENSE_SOURCE, which lies below REPLICA_DRAIN at every corner, so MBYPASS and MBOOST are off. The mirror draws 68.2 uA at tt on the schematic (70 uA budget).

======= ======= ========= ========== ================= =======================
corner  VB2 (V) TRACK (V) margin (V) SENSE settled (V) SENSE peak at droop (V)
======= ======= ========= ========== ================= =======================
tt      1.200   0.947     0.253      0.316             0.321
ss_hot  1.245   0.946     0.299      0.325             0.328
ss_cold 1.144   0.965     0.179      0.257             0.267
ff_cold 1.137   0.928     0.209      0.298             0.315
sf_hot  1.154   0.854     0.300      0.316             0.319
fs_cold 1.148   1.019     0.129      0.304             0.432
======= ======= ========= ========== ================= =======================

The margin is VB2 less TRACK. Each LOW_GAIN edge droops VB2 by about 0.12 V at ss_cold for about 0.2 us. A scratch transient stood in for it by switching a discharged 1 pF line onto VB2 through 2 kohm (droop 0.118 V at ss_cold, 0.12 to 0.14 V at the other corners), and the last column is SENSE's peak through it. The margin is smallest at fs_cold, where SENSE rose by 0.13 V and MBYPASS still had 0.24 V of gate-source voltage. The table is from the drawn mirror, extracted, with the other cells as in signoff/lna.toml. SENSE, TRACK and SENSE_SOURCE are labelled in the layout's top cell, so that a bench can probe them by name, as the startup bench does with v(xdut.xmirror.sense).

Two simpler senses were rejected. VB2 against REPLICA_GATE plus a gate-source voltage stays high in operation, since VB2 sits only 0.30 to 0.33 V above REPLICA_GATE, and REPLICA_DRAIN's window of 0.30 V against the 0.17 V that MDR needs is crossed by a LOW_GAIN droop at ss_cold.

Power-down
----------

SENSE keeps its clamp. TRACK has none, because MPT is off with PB at VDD and MTR and RT discharge it, and SENSE_SOURCE rests on RT. The powerdown bench reads the power-down current below 5 nA at every CI corner.

Results at the CI corners
-------------------------

The figures below come from ``signoff sim signoff/lna.toml startup --corner C`` and ``signoff sim signoff/lna.toml powerdown --corner C`` on commit 27a32dc, with the mirror drawn and extracted and bias_ref, detector and test_bus from their schematics. The ac bench at tt reads gain_min_db 20.116 and s11_max_db -18.915, against 20.116 and -18.913 with the threshold sense.

======= ======= ======= ============ ========== =============== ======= ============= =============== ===========
corner  ramp_us zero_us fast_ramp_us peak_ratio sense_settled_v wake_us pd_current_ua wake_peak_ratio startup CPU
======= ======= ======= ============ ========== =============== ======= ============= =============== ===========
tt      0.21    0.33    0.42         1.014      0.316           0.45    0.0028        1.006           28 s
ss_hot  0.38    0.46    0.55         1.020      0.325           0.58    0.0044        1.009           26 s
ss_cold 0.49    0.55    0.62         1.024      0.257           0.65    0.0015        1.009           28 s
ff_cold 0.07    0.24    0.32         1.020      0.298           0.35    0.0018        1.003           29 s
======= ======= ======= ============ ========== =============== ======= ============= =============== ===========

Hand-off and wake-up
--------------------

The tracking sense hands off later than the threshold sense. On a 0.2 us ramp at ss_cold SENSE falls through 0.6 V at 0.81 us with VB2 at 1.03 V, against 0.41 us and 0.86 V with the threshold sense. VB2 itself does not settle sooner (within 50 mV of its final value at 1.15 us against 1.12 us, within 10 mV at 1.80 us against 1.76 us), because MBOOST is a follower from VDD and can lift VB2 only to about 0.85 V at ss_cold. The last part still charges through RFC from the cascode diode, so the gain-ready wake-up is not shortened, and the current's wake-up at ss_cold is 0.65 us against 0.60 us with the threshold sense, since M1's current waits for MBYPASS to release. A boost that reaches the trip point needs a pull-up that is not a follower, which the next section describes.

PMOS boost to the hand-off
--------------------------

MBOOST is now a 4/0.5 um PMOS from VDD onto VB2, and its gate is SENSE_B, the output of a small inverter on SENSE (MINVP, 1/0.15 um, over MINVN, 0.42/1 um). MBYPASS stays on SENSE. While SENSE is high MBOOST is fully on and charges VB2 up to TRACK, where SENSE falls and SENSE_B turns MBOOST off, so only the last 0.17 V (at ss_cold) is left to RFC. In a one-device DC check MBOOST carries 83 uA at ss_cold and 300 uA at ff_cold with 0.95 V on its drain, against VB2's 8 pF (the core's Cb2 units, CVB2 and the gain-step line). The strong PMOS over a long NMOS puts the inverter's threshold between 0.74 V (ss_cold) and 1.06 V (ff_cold), well above SENSE's resting level and its peak at a LOW_GAIN edge. In power-down the SENSE clamp holds SENSE at VSS, so SENSE_B sits at VDD and MBOOST needs no clamp of its own. SENSE_B is labelled in the layout's top cell.

The table compares the follower boost with the PMOS boost, both with the tracking sense, drawn and extracted, at the CI corners. Each cell gives the follower's figure, then the PMOS boost's. The boost's figures come from ``signoff sim signoff/lna.toml BENCH --corner C`` (BENCH wake, startup, powerdown and gain_settling) on commit 8c68c36, where ``signoff run signoff/bias_mirror.toml`` ends SIGNOFF PASS. The follower's wake times are from the CI run of 96df0f9, and its other figures from the same benches on the follower's drawing, extracted.

=============== =============== =============== =============== ===============
figure          tt              ss_hot          ss_cold         ff_cold
=============== =============== =============== =============== ===============
ready_us        0.55 / 0.50     0.90 / 0.65     1.15 / 0.65     0.40 / 0.40
ramp_us         0.25 / 0.21     0.43 / 0.39     0.87 / 0.48     0.13 / 0.08
fast_ramp_us    0.43 / 0.44     0.59 / 0.57     1.006 / 0.612   0.33 / 0.33
zero_us         0.34 / 0.33     0.49 / 0.43     0.61 / 0.41     0.25 / 0.25
peak_ratio      1.015 / 1.012   1.019 / 1.021   1.015 / 1.012   1.018 / 1.018
wake_us         0.46 / 0.47     0.63 / 0.60     1.04 / 0.65     0.36 / 0.37
wake_peak_ratio 1.011 / 1.000   1.014 / 1.002   1.012 / 1.000   1.009 / 1.000
sense_settled_v 0.316 / 0.316   0.325 / 0.325   0.257 / 0.257   0.298 / 0.298
sense_peak_v    0.323 / 0.323   0.329 / 0.329   0.264 / 0.264   0.310 / 0.310
settle_us       0.1 / 0.1       0.1 / 0.1       0.4 / 0.4       0.2 / 0.2
pd_current_ua   0.0035 / 0.0035 0.0046 / 0.0046 0.0031 / 0.0031 0.0030 / 0.0030
=============== =============== =============== =============== ===============

At sf_hot, from ``signoff sim signoff/startup_sf.toml startup --corner sf_hot``, the follower boost reads ramp_us 0.37, fast_ramp_us 0.53, zero_us 0.43, peak_ratio 1.022 and sense_settled_v 0.316, and the boost reads 0.38, 0.57, 0.44, 1.018 and 0.316.

The gain-ready wake-up at ss_cold falls from 1.15 us to 0.65 us, within its 1.2 us budget with margin, and it is now set by M1's current (within 5% at 0.65 us), whose gate still charges through Rgb into Cdc. The 0.2 us ramp at ss_cold shortens from 1.006 us to 0.612 us. SENSE's settled level and its peak at the LOW_GAIN edges do not move, because the inverter only adds load to SENSE. M1's peak stays within 1.022 of its settled current in every ramp, restart, dip and wake-up, so the charge that MBOOST delivers after the hand-off does not disturb M1's bias.
