Gate resistance of M1 in lna_core
=================================

M1 is drawn as two groups of 10 fingers, each 4.5 um wide and 0.3 um long, on either side of the replica pair. At each end of a group the generator's gate heads are joined by one poly bar, which carries the generator's contact on every head and three more rows of 16 contacts beyond it, 58 licon cuts in all. An li bar over the contacts is joined to the met1 gate bar by 40 mcon cuts. Every finger is therefore contacted at both ends.

The kit's transistor cards have no gate resistance (rgatemod = 0), and the capacitance-only extraction adds none, so the harness adds the figure below in series with RFIN. The sheet and contact values are those of the extraction section of the PDK's Magic technology description.

.. list-table::
   :header-rows: 1

   * - part
     - value used
     - share of the gate resistance (ohm)
   * - finger poly, 15 squares at 48.2 ohm/sq, distributed and contacted at both ends (R/12), 20 in parallel
     - 723 ohm a finger
     - 3.01
   * - poly between the diffusion edge and the bar, 0.11 um of the 0.3 um finger (0.37 squares)
     - 17.7 ohm a finger end
     - 0.44
   * - licon on poly, 58 at each end of each group
     - 152 ohm a cut
     - 0.66
   * - mcon from li to met1, 40 at each end of each group
     - 9.3 ohm a cut
     - 0.06
   * - total of fingers, heads and contacts
     -
     - 4.17

Each end of a group has 4.62 ohm from its bar into the fingers (2.62 ohm of licon, 1.77 ohm of poly and 0.23 ohm of mcon). The two groups and the two ends are in parallel, so the heads and contacts add 4.62 / 4 = 1.16 ohm to the 3.01 ohm of the fingers. With one licon on each head, as in the first drawing, the same computation gives about 7.5 ohm.

The wiring from Cdc's top plate to the bars adds more. It consists of the met4 strap, a stack of 40 via2 and 40 via3 cuts (3.41 ohm each) down to met2, the met1 and met2 bar under the row, and the 1.3 um met1 verticals that feed the upper bars from the ends of the row. A nodal solution of that network at 2.44 GHz, with the gate capacitance spread evenly along the fingers, gives 0.6 ohm more than the same network with ideal wiring.

The harness computes ``rgate`` from the same geometry at each corner, with the poly sheet resistance (sw_rp1), the poly contact resistance (sw_rcp1) and the li contact resistance (sw_rcl1) of the corner's resistor parameters in the kit's models, and adds the 0.6 ohm of wiring. The kit's typical contact is 145 ohm against the 152 ohm of Magic's description, so the typical figure is slightly lower than the total above.

.. list-table::
   :header-rows: 1

   * - resistor corner
     - sw_rp1 (ohm/sq)
     - sw_rcp1 (ohm)
     - sw_rcl1 (ohm)
     - rgate (ohm)
   * - typical (tt)
     - 48.2
     - 145
     - 9.3
     - 4.74
   * - high (ss_hot, ss_cold)
     - 55.6
     - 229
     - 18.6
     - 5.69
   * - low (ff_cold)
     - 42.1
     - 61
     - 1.6
     - 3.89

The first drawing of the extra contacts placed the li-to-met1 cut array over the whole li bar, so that it overlapped the generator's own mcon cut on each head. KLayout reported ct.1, ct.1_a and ct.2 and Magic reported mcon.1 at every head. The array now starts 0.19 um above the generator's cuts, and both decks are clean.
