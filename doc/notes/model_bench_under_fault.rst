Model bench stopped by the planted reference fault
==================================================

With the planted fault applied to a scratch copy (RS of the beta multiplier ten times too long), the model bench printed no figure at two corners. At ss_cold the fitted model's gain was already 1 dB down at the two lowest levels, so the P1dB calculation raised an error and ended the bench. At ss_hot the core's quiet current was taken as the load current less the output conductance times OUT, which came out negative, and the bench stopped with "the quiet levels ... give no core current". Either way the fault would have been no catch.

The bench now leaves out a P1dB that the eight levels cannot place, with a note, and prints every other figure, so the P1dB row reads as not measured. The output conductance acts on OUT's departure from its quiet level (vout0), so the quiet current is the load current itself. With the fault applied (``signoff sim signoff/lna.toml model --corner CORNER`` on the scratch copy, extracted core) the model's least gain reads 6.61 dB at tt, 0.44 dB at ss_hot, 4.35 dB at ss_cold and 12.10 dB at ff_cold, against the specification's 12 dB, while its gain error stays within 0.008 dB of the core's.
