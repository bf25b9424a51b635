VSS return of lna_core
======================

M1's sources return to VSS through a bus of their own below the transistor rows. The bus is a 2.0 um p-tap strip with 2.0 um of met1 and met2 over it, joined by via1 cuts along its whole length, and it runs from the left side of the rows to the cell's right edge, where the VSS pin is. The met2 source strap along M1's row (1.75 um wide, fed by 5 via1 cuts on each of the 14 source strips) is tied to the bus by seven met3 links, 1.0 um wide, spread along the row and clear of the replica's VBG line. The p-taps round the rows remain, and the strap also reaches them at both ends.

The return is sized for 2.9 mA, twice the core current at the hot corners, with the kit's figures of 2.8 mA per um of met1 and 0.29 mA a cut at 90 C, taken for every metal and cut layer.

.. list-table::
   :header-rows: 1

   * - part of the return
     - drawn
     - capacity (mA)
   * - via1 from the source strips to the strap
     - 70 cuts
     - 20
   * - source strap, met2
     - 1.75 um
     - 4.9
   * - via2 from the strap into the links
     - 7 x 8 cuts
     - 16
   * - links, met3
     - 7 x 1.0 um
     - 19.6
   * - via2 from the links into the bus
     - 7 x 10 cuts
     - 20
   * - bus and pin, met1 and met2
     - 2.0 um each
     - 5.6 each

Cdc's li shield is tied to the same net through its own p-tap ring and a met1 strap to the side of the rows' ring.

The first drawing left 0.4 um between the side strips of the ring and the bus, so that their p+ implants stood 0.15 um apart. KLayout reported psdm.1 (0.38 um) at both junctions. The implant is now drawn across the gap, and both decks are clean.
