Drawn detector
==============

The detector is drawn in 39.1 um by 22.8 um (892 um2 in the lvs check). The coupling capacitor stands at the left edge, where IN (OUT of the core) arrives on its met4 top plate, and its bottom plate is GATE. The detector device sits between the two capacitors with a p-tap strip beside it. RBIAS (five res_high_po segments of l = 20 um) and RHOLD (two) lie in rows under the hold capacitor, whose met3 bottom plate is VSS. GATE runs on met2 along the top edge, above the hold capacitor, so that little of it faces VSS. DET rises to the hold capacitor's top plate through a met1 to met4 stack left of the device, where no capm lies within 1.34 um.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
   * - IN
     - met4
     - left
   * - DET
     - met3
     - bottom
   * - VDD
     - met2
     - bottom
   * - VBD
     - met2
     - right
   * - VSS
     - met3
     - right

GATE is labelled in the top cell, because the detector bench probes it.

Extracted figures
-----------------

The coupling factor and DET come from ``signoff sim signoff/lna.toml detector`` with the extracted detector. IN's capacitance was read from the extracted netlist alone, in an AC run at 2.44 GHz with the detector's operating voltages applied.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_cold
   * - coupling from OUT to GATE (at least 0.9)
     - 0.924
     - 0.914
   * - capacitance added at IN (under 25 fF)
     - 13.5 fF
     - 13.2 fF
   * - DET before the tone
     - 82.9 mV
     - 98.1 mV
   * - gain error of the detector estimate (within 1 dB)
     - -0.087 dB
     - -0.094 dB

The schematic's estimate of 94 % coupling counted 2 fF of wiring at GATE. The extraction puts 5.2 fF from GATE to VSS (the coupling capacitor's bottom plate, the GATE line and the device's gate head) and 0.5 fF to VDD.

Each res_high_po segment carries its own head resistance and 0.25 um of extra length in the kit's model (about 0.7 kohm a segment), so the drawn RBIAS is about 102 kohm against 98 kohm for one resistor of l = 100 um, and RHOLD about 41 kohm against 40 kohm. LVS merges the segments into the schematic's lengths.

The first drawing failed drc in ``signoff run signoff/detector.toml`` (working tree before its commit): KLayout reported 20 off-grid met1 vertices (x.1b) on the resistor joints, which were centred on pads whose centres fall between 5 nm grid points. The joints are snapped to the grid.
