First drawing of the reference
==============================

The first drawing of bias_ref failed ``signoff run signoff/bias_ref.toml --only drc,lvs`` before it was committed. Every failure was in the drawing, not in the circuit.

.. list-table::
   :header-rows: 1

   * - check
     - case
     - cause
     - fix
   * - lvs
     - REF_SOURCE merged into VSS, one nfet and one resistor short
     - the via at the foot of the REF_SOURCE riser drew a met1 pad over the neighbouring VSS strip of the pair row
     - the riser and the REF_SOURCE track are both met2 and now join without a via
   * - drc (capm.11, capm.2b_a)
     - the met3 of the PB via stack 0.9 um from the MIM
     - Magic wants 1.34 um from capm to unrelated met3
     - the stack moved out to 2 um from capm
   * - drc (nsdm.1)
     - three errors between the switches
     - each generated nfet brings its own n-implant, 0.26 um apart
     - one n-implant over the four switches
   * - drc (met1.2)
     - 0.05 um between a mirror dummy's gate strap and the VDD block at the row's right end
     - the block started at the first strip instead of covering the dummy's pad
     - each end block covers its three strips and three pads

The same run then passed. On commit e0f5915 the whole configuration ends SIGNOFF PASS, with ramp_us of 0.212, 0.386, 0.470 and 0.079 us at tt, ss_hot, ss_cold and ff_cold (extracted reference, other cells schematic), and an area of 1054 um2.
