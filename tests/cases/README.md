# Test cases

The decks here are inputs of the measurement tests. The tests run each deck through ngspice in a temporary folder and read the raw files that it writes (resistor_50.raw and resistor_100.raw in ASCII, sine_tran.raw in binary), so no raw file is kept in the project.

The files in model/ are short curves in the layout that the curve script reads from the Verilog-A model (tt_gain.csv and tt_compression.csv). mismatch_values.csv is a short mismatch record in the layout of the values.csv that signoff writes, with its rows out of sample order.
