Start-up pull-up outside the model's range
==========================================

The start-up leg's pull-up was a single pfet_01v8 of 0.42 um by 20 um. At the ss corner the kit's card gives it a negative Pclm, which ngspice rejects as fatal unless model checks are switched off, as the sign-off flow's start-up file does. Its results there were outside the card's valid range.

The pull-up is now two pfet_01v8 of 0.42 um by 8 um in series. Each is inside the card's range at every corner, and the stack sources about the same sub-microampere current.
