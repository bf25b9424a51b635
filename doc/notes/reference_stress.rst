Stress of the reference's rows
==============================

The beta multiplier's current is set by the 1:4 ratio of MA against MB1 to MB4 and by the 1:1 ratio of the PMOS mirror, MPA1 and MPA2 against MPB1 and MPB2. The kit's nfet and pfet cards carry BSIM4's length-of-diffusion stress model, so every finger whose diffusion ends nearer or farther than its partner's moves the reference, and M1's current follows it through the mirror.

The pair is one row of 13 fingers of 3 um by 0.6 um in the order D D B D B D A D B D B D D (A for MA, B for an MB finger, D for a dummy). Every device sits between two dummies, so each has the same neighbours, and the dummies also part the devices' sources and drains, which are on different nets. The mirror is one row of 11 fingers of 10 um by 1 um in the order D D D A B D B A D D D. The dummies' gates are on VSS in the pair and on VDD in the mirror.

The layout script records the drawn sa and sb of MA, MB1 to MB4, MPA1, MPA2, MPB1 and MPB2 in the stress netlist, and the stress bench builds the reference from them with RS.

========= ============ ============
device    sa (um)      sb (um)
========= ============ ============
MA        5.63         5.63
MB1, MB4  2.07         9.19
MB2, MB3  3.85         7.41
MPA1, 2   4.16         9.32
MPB1, 2   5.45         8.03
========= ============ ============

The mirror was first laid out with one dummy at each end (D A B D B A D). A scratch deck of the reference alone (the schematic's devices with the sa and sb of each order, against the same devices with none, at each corner's models) showed the pair's order moving the reference by about -1.5 % and the mirror's order dominating the sum, because MPA's fingers sit nearer the ends of their diffusion than MPB's.

==================== ========== ========== ==========
mirror order         tt         ss_cold    ff_cold
==================== ========== ========== ==========
D A B D B A D        +5.9 %     +7.3 %     +6.8 %
D D A B D B A D D    +1.4 %     +1.7 %     +1.6 %
D D D A B D B A D D D -0.1 %    -0.2 %     not run
==================== ========== ========== ==========

With the mirror's M1 shift of about 2.5 to 2.9 % on top, the first order would have moved M1's current by about 8 to 10 %, against the stress row's 5 %. Three dummies at each end were kept.

The stress bench now feeds the mirror's replica and cascode diode from the reference's supply current (1.5 and 0.75 times, for six and three PMOS units against the PB diode's two), so M1's figure carries the reference's shift. ``signoff sim signoff/lna.toml stress --corner C`` on commit 42b8665 (stress netlist from the drawing) prints:

========= ===================== ======================
corner    reference_shift_pct   m1_current_shift_pct
========= ===================== ======================
tt        +0.48                 +2.98
ss_hot    +0.38                 +2.69
ss_cold   +0.63                 +3.88
ff_cold   +0.63                 +3.51
========= ===================== ======================

The mirror's PMOS fingers in bias_mirror are not in the stress netlist, and the bench takes them as exact copies of the PB diode.
