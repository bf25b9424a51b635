Stress of the mirror's replica devices
======================================

The kit's nfet card carries BSIM4's length-of-diffusion stress model, which no netlist of the project switches on. Drawn as a lone finger, MDR has 0.29 um of diffusion on each side of its gate, while M1's fingers sit in a 24-finger row, and lone fingers of MCR and MDC stand against M2's long row.

MDR, MCR and MDC, and the two copies of MCR in the sense stage (MTR and MSENSE), are each the centre finger of a nine-finger row drawn by Magic's generator. The four fingers on each side are dummies. All fingers of a row share its gate, and each side's source and drain strips are merged into one met1 plate, so every dummy has its source and drain on one net and carries no current. The schematic lists the dummies with the same connections, and LVS matches them. The layout script gives each centre finger's drawn distances to the ends of its diffusion to ``drawing.stressed``, which writes them into the stress netlist.

====== ============= ========== ========== ==========
device size (um)     sa (um)    sb (um)    lone (um)
====== ============= ========== ========== ==========
MDR    4.5 by 0.3    2.65       2.65       0.29
MCR    4.5 by 0.15   2.23       2.23       0.29
MDC    2.25 by 0.15  2.23       2.23       0.29
MTR    4.5 by 0.15   2.23       2.23       0.29
MSENSE 4.5 by 0.15   2.23       2.23       0.29
====== ============= ========== ========== ==========

A scratch DC deck forced 42.5 uA, the replica current at tt, into diode-connected fingers with and without the drawn sa and sb and compared their gate-source voltages. The figures are at tt. At ss_hot, ss_cold and ff_cold MDR's stay within 0.5 mV of them and MCR's within 2.5 mV.

====================================== =================
finger, against one with no stress     gate-source shift
====================================== =================
MDR as a lone finger (0.29 um a side)  +31.8 mV
MDR as drawn (2.65 um a side)          -3.1 mV
M1 finger inside its row (5 um a side) -6.1 mV
MCR as a lone finger                   +33.2 mV
MCR as drawn (2.23 um a side)          -7.3 mV
====================================== =================

Against a finger inside M1's row, MDR needed 38 mV more gate-source voltage as a lone finger and needs 3 mV more as drawn. M1's end fingers sit nearer their diffusion's end, so M1's current against its unstressed value is for the stress bench, which simulates all of M1's fingers with their own sa and sb.

The dummies add gate capacitance on REPLICA_GATE, VB2, CASCODE_DIODE and TRACK. The replica loop's phase margin is 114 degrees at tt and ss_cold (``signoff sim signoff/lna.toml loops --corner C`` on commit 27a32dc, the mirror extracted), against 115 degrees with lone fingers.

M1's current
------------

The figures below were made when the stress bench (benches/stress.sp) fed the mirror's replica and cascode-diode currents at tt into two copies of the bias path, one with the drawn sa and sb of MDR, MCR, MDC and all of M1's and M1R's fingers and one with none, and prints M1's current shift. The drawn figures are from the CI run of commit 96df0f9 (extracted cells). The lone-finger figures are the same bench run on a stress netlist that gives MDR, MCR and MDC 0.29 um a side and M1's row as drawn.

.. list-table::
   :header-rows: 1

   * - corner
     - lone fingers, mA against none
     - shift
     - as drawn, mA against none
     - shift
   * - tt
     - 1.296 against 0.866
     - +49.6 %
     - 0.888 against 0.866
     - +2.50 %
   * - ss_hot
     - 1.243 against 0.861
     - +44.3 %
     - 0.881 against 0.861
     - +2.26 %
   * - ss_cold
     - 1.352 against 0.860
     - +57.2 %
     - 0.884 against 0.860
     - +2.88 %
   * - ff_cold
     - 1.369 against 0.862
     - +58.7 %
     - 0.887 against 0.862
     - +2.89 %

The bench now feeds the mirror's currents from a copy of the drawn reference in each path, so the reference's own stress adds to M1's shift and the current follows each corner's reference (note on the stress of the reference's rows). The rows' figures at every corner come from the CI run listed in the datasheet.
