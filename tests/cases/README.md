# Test cases

The raw files here are generated. ngspice wrote them from the decks beside them, with `ngspice -b resistor_match.sp` (resistor_50.raw and resistor_100.raw, ASCII) and `ngspice -b sine_tran.sp` (sine_tran.raw, binary), run in this folder. `make cases` writes them again.
