Via2 under a MIM bottom plate
=============================

The clamps, MSENSE and MDR in bias_mirror lie under the lower row of MIM units, whose met3 bottom plates form the VSS sheet. Their sources were first tied up to that sheet by a met1 to met3 stack beside each device. The kit's KLayout deck passed the cell, but Magic's full rules reported 64 errors of capm.8 and via2.4 (MiM cap spacing to via2), because every via2 sat under a capm shape.

The sources now join a met2 VSS line through via1 only, and the line rises to met3 in the 2 um gap between the first two capacitor units, where no capm lies. A via2 must keep clear of every capm shape, so a via stack to the sheet is placed in a gap between units or in the channel between the rows.
