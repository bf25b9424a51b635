Cascode row of lna_core with the gain step
===========================================

The gain step splits M2 into three groups of 4.5/0.15 um fingers: 5 fixed fingers with
their gates on VB2, 15 switched output fingers on LINE_OUT and 15 steering fingers on
LINE_STEER, whose drains go to VDDF. layout/lna_core.py draws them as two devices on either
side of the replica pair M2R. From the pair outwards, the left device of 17 fingers holds
2 fixed, 8 switched output and 7 steering fingers. The right device of 18 fingers holds 3
fixed, 7 switched output and 8 steering fingers. The split is as even as the odd counts
allow. Each device is one diffusion, and the groups are set only by their gate bars. The group boundaries fall on DRAIN1 strips: the two
strips beside the pair are DRAIN1, the steering drains are VDDF and the output drains are
OUT. A separate dummy finger, tied to the ring, stands at each end of the row.

Gate contacts at both ends (review R38)
---------------------------------------

Below 0.26 um the generator puts a gate contact on one end of each finger only, and it
alternates the ends. At each end of each group the script therefore draws a poly bar over
the generator's heads, out to 3.0 um from the row's centre. The bar carries one more row
of licon cuts at 2.78 um and an li bar. An mcon row starts 0.19 um above the generator's
own cuts and joins the li bar to a met1 bar (2.41 to 3.03 um). Adjacent bars stand 0.24 um
apart. At a boundary the bar on the finger without a head at that end stops at the poly's
edge, which keeps the poly spacing of 0.21 um. The two bars of a group are stacked up to
met4 and joined by a met4 line. For the switched groups that line runs on up to the gate
line in the channel above the rows; for the fixed group it runs to the VB2 decoupling.

The computed gate resistance uses the sheet and contact values of the M1 note
(lna_core_gate_resistance.rst): 48.2 ohm/sq of poly, 152 ohm a licon cut and 9.3 ohm an
mcon cut. A finger is 30 squares, 1446 ohm, and contacted at both ends it counts as R/12,
or 120.5 ohm. The poly neck between the diffusion and the bar is 0.11 um, 35 ohm at each
finger end. The contacts were counted on the drawn bars.

.. list-table::
   :header-rows: 1

   * - group
     - fingers
     - licon (and mcon) cuts, upper and lower bar
     - fingers (ohm)
     - necks (ohm)
     - contacts (ohm)
     - total (ohm)
   * - fixed
     - 5
     - 7, 8
     - 24.10
     - 3.53
     - 10.75
     - 38.39
   * - switched output
     - 15
     - 27, 25
     - 8.03
     - 1.18
     - 3.10
     - 12.31
   * - steering
     - 15
     - 25, 27
     - 8.03
     - 1.18
     - 3.10
     - 12.31

The 20 fingers that conduct in either gain are the fixed group with one switched group.
Both groups have their own RF ground (VB2's decoupling, or the line's MIM), so their gate
resistances add in parallel: 9.32 ohm in normal gain and 9.32 ohm in low gain, against the
budget of 10 ohm. Drawn with one contact at one end, the same 20 fingers were about 32 ohm.
The met4 lines and stacks are left out of these figures. So is the switched line's met2 run
of about 72 um at 0.6 um to its MIM (about 15 ohm). That resistance is in series with the
MIM's own 65 ohm reactance at 2.44 GHz and adds little noise.

OUT's strap and DRAIN1 (review R39)
-----------------------------------

In the first drawing DRAIN1's met3 strap ran along the whole cascode row, 0.5 um from
OUT's met3 strap. In this drawing DRAIN1 stays on met2 in each device's lower strap zone,
and its halves are joined on met3 only over the replica pair (6 um). OUT leaves each
device's upper met2 strap by four met2 risers to a met3 strap 3.4 um above the row's centre, and
the steering drains reach VDDF's met3 strap above that. M1's drains meet M2's sources
through four met2 links that leave room for the gate stacks.

The extraction of the lna_core configuration gives 18.26 fF from OUT to DRAIN1. The first
drawing, extracted the same way, gives 19.21 fF. The straps themselves were therefore
about 1 fF of R39's 19.2 fF. Most of the coupling is the fingers' own source and drain
strips. A separate extraction of one 17-finger device, with each strip labelled, gives
0.691 fF between every pair of adjacent strips (met1, li and contacts over 4.5 um). The 20
output fingers each lie between an OUT strip and a DRAIN1 strip, so the strips alone are
20 x 0.691 = 13.8 fF. The rest, about 4.4 fF, is where the met2 straps cross the other
net's met1 strips in the two strap zones. A drawn finger row cannot avoid the strip
coupling. Moving it would need fewer, wider fingers, or strips that are not full height.

Other drawing facts
-------------------

- The M2 row sits 7.2 um above M1's (6.8 before), so that M2's lower poly bars clear M1's
  gate heads (0.49 um) and M1's gate bar (0.42 um on met1). The rows' p-tap ring is 24.8
  um wide.
- The nsdm implant is drawn across the whole M2 row. The separate devices' implants
  otherwise stood 0.35 um apart, and KLayout reported nsdm.1.
- The Cb2 row moved up 2.5 um, to 35.6 um. This opens a channel above Cdc for the two gate
  lines (met2, 0.6 um) and VDDF's n-well feed. The channel keeps every via2 and met3 shape
  of another net 1.37 um from Cb2's bottom plate and 1.57 um from its capm. At 35.0 um
  KLayout reported capm.2b_a (1.2 um) and Magic reported capm.11 (1.34 um).
- The two 16 by 30 um gate-line MIMs stand left of Cdc. Their bottom plates are joined on
  met3 to each other and, across the channel, to Cb2's bottom plates. Without that bridge
  the switches' VSS reached the core's VSS only through the substrate, which the lvs check
  reported.
- The four switches stand in a column at the left edge, each in the generator's own guard
  ring. The NMOS rings are tied to VSS and the PMOS rings, in one merged n-well, to VDDF.
  LOW and LOW_B come up from pins at the lower edge on met2 lines that pass all four
  switches, and a table in the script names each switch's phase. The VB2 met4 stacks on
  the PMOS sources are 0.58 um tall for met3's least area (m3.6).
- M1's 20 fingers and M1R's two are written into build/layout/stress/lna_core.spice with
  their drawn sa and sb (0.88 to 13.27 um; sa + sb + 0.3 = 14.45 um, the row's diffusion).

The lna_core configuration (KLayout and Magic DRC, netgen LVS, extraction, the gain row at
four corners and the replica_cascode_via_open fault) ends in SIGNOFF PASS. The cell is 111.4
by 67.5 um, 7515 um2 in the lvs check's area, against 6093 um2 before.
