Routed decoder simulated without junction areas
===============================================

The first configuration listed test_decoder as a cell, with the built netlist as its schematic. ``signoff sim signoff/lna.toml testbus --corner tt --samples 0`` then took the decoder's kit cells from the kit's SPICE, which has no ad, as, pd or ps, even with sky130_fd_sc_hd__buf_2 listed under ``parasitics = "c"``, because signoff simulates a listed parent's children from the parent's own sources. With ``netlist =`` in place of the schematic, the file was included as it is and ngspice stopped on the unknown subcircuit sky130_fd_sc_hd__nor2b_1.

test_decoder is now no listed cell. It comes in through the include of build/flow/test_decoder.spice in cells/coexist_lna.spice, and its five kit cells are listed with ``schematic = ""`` and ``parasitics = "c"``. In the same run all five were then extracted by Magic from the kit's layout (the output PMOS of buf_2 has ad = 0.265 um2, and the cell has 21 wiring capacitors). The testbus figures did not move at the printed precision (replica_error_pct -0.74488 %, gain_step_db 0.00015 dB). The loop bench writes its own top level, which now keeps the include of the built decoder by its absolute path.
