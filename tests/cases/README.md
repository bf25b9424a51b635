# Test cases

The decks here are inputs of the measurement tests. The tests run each deck through ngspice in a temporary folder and read the raw files that it writes (resistor_50.raw and resistor_100.raw in ASCII, sine_tran.raw in binary), so no raw file is kept in the project.
