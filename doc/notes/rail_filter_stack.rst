Stacked capacitance of the rail filter
======================================

The rail filter keeps its res_generic_po resistor (w = 10 um, l = 50 um, about 244 ohm at tt) and takes its shunt capacitance from three layers over one footprint. Sixteen cap_mim_m3_1 units of 27 um each carry a cap_mim_m3_2 of the same side, so met3 (VSS), met4 (VDDF) and met5 (VSS) form two capacitors in parallel. Under the array, 221 fingers of nfet_01v8 (10 um by 4 um) have their gates on VDDF and their diffusion on VSS. The resistor lies in the bottom row of the MOS array.

The MIM units are drawn from raw layers in layout/rail_filter.py. Magic's generators add a met4 strip tied to the bottom plate beside cap_mim_m3_1 and a met5 strip tied to the bottom plate beside cap_mim_m3_2, and in a stack the first lies under the shared met4 plate, which would short VDDF to VSS. VDDF comes down to the gate bars through a met1 to met4 riser in the left margin, whose met3 keeps 1.34 um from every capm shape (capm.11 in Magic's rules). The met3 and met5 sheets meet through a met4 strip at the right edge, 1.34 um from every cap2m shape. The MOS diffusion joins the met3 sheet through via2 cuts in the 1.2 um gaps between units, at least 0.3 um from any capm shape.

The resistor's VDDF end sits against the riser, so the core's current reaches the VDDF pin on 2 um of met1 to met3 and never runs along a gate bar. Every pin is 2 um or more along the cell's edge.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
   * - VDD
     - met2
     - bottom, under the resistor's VDD end
   * - VDDF
     - met3
     - left, beside the resistor's VDDF end
   * - VSS
     - met3
     - bottom

Figures
-------

The capacitance is that of the extracted netlist between VDDF and VSS at 1 MHz, with VDDF at 1.59 V (tt) and 1.81 V (ff_cold). The rejection comes from the supply bench on the extracted rail filter, in the rail filter's own configuration and in ``signoff sim signoff/lna.toml supply --corner ff_cold``.

.. list-table::
   :header-rows: 1

   * - figure
     - 70 single MIM units of 30 um
     - stacked
   * - capacitance at tt (pF)
     - 133.5
     - 120.3
   * - capacitance at ff_cold (pF)
     - 118.7
     - 115.6
   * - RC at tt (ns)
     - 32.6
     - 29.4
   * - rail path at 100 MHz, ff_cold (dB)
     - 23.48
     - 23.25
   * - rejection row, ff_cold (dB, limit 15)
     - 23.63
     - 23.40
   * - area, lvs check (um2)
     - 81628
     - 13379

The stacked capacitance is 47 pF of MIM, 70 pF of gate (about 7.9 fF/um2 over 8840 um2) and 3.5 pF of wiring at tt. The gate's share does not fall at ff_cold, where the thinner oxide offsets the lower MIM capacitance of the low corner, so the filter loses only 0.23 dB there.

Power-down
----------

In power-down VDDF rests at VDD, so the gates stay in inversion and the filter stays charged. Drains, sources and body are all on VSS, so no junction is reverse-biased and no channel carries current. The powerdown bench at ff_cold reads 3.04 nA before and after the change. The kit's nfet_01v8 cards set igcmod = igbmod = 0, so no bench shows gate tunnelling. The 0.1 uA budget leaves about 97 nA for it, which is 1.1 mA/cm2 over the 8840 um2 of gate. No model on this machine gives the tunnelling current of the kit's 4.1 nm oxide, so that margin rests on the kit's own choice to leave it out.

Wide-metal spacing at the resistor's VDDF end
---------------------------------------------

The first drawing took the core's current from the resistor's VDDF end to the riser along the bottom row's upper gate bar, 0.44 um of met1 over 53 um (about 15 ohm, outside the capacitance-only extraction, and under half the 2.9 mA that the supply straps are sized for). The resistor was turned round so that its VDDF end lies against the riser. Its end pad, the link to the riser and the riser then form one met1 shape wider than 3 um, and the run of ``signoff run signoff/rail_filter.toml`` on that drawing (before commit 329b71f) failed drc: KLayout reported m1.3ab and Magic met1.3a and met1.3b (0.28 um from wide met1) where the gate bar and the p-tap strip above the row passed 0.18 um and 0.2 um from it. The link now reaches up to the bar, so the bar is part of the wide shape, and the p-tap strip above the resistor starts 0.5 um right of the pad. Both decks are clean.
