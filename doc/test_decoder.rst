Test decoder
============

The test decoder turns the two TEST pins into the gate drives of the test bus. It is static logic with no register. TEST is written by an SoC register clocked at 32 MHz, and the SoC holds it at 00 during reset, so the bus is off from power-up. The decoder is written in SystemVerilog (rtl/test_decoder.sv), synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd, and the routed netlist is the decoder of every analog bench.

.. list-table::
   :header-rows: 1

   * - TEST1 TEST0
     - Selects
     - EN_REP
     - EN_REP_B
     - EN_DET
     - EN_DET_B
   * - 00
     - bus off, also during SoC reset
     - 0
     - 1
     - 0
     - 1
   * - 01
     - replica current to ATEST
     - 1
     - 0
     - 0
     - 1
   * - 10
     - detector voltage to ATEST
     - 0
     - 1
     - 1
     - 0
   * - 11
     - bus off (reserved)
     - 0
     - 1
     - 0
     - 1

Ports
-----

The analog subcircuit keeps the port order of the hand-written decoder that it replaced.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Load or source
   * - TEST0, TEST1
     - input
     - SoC register through 1 kohm (the benches' pin_driver)
   * - EN_REP, EN_DET
     - output
     - nfet_01v8_lvt gate of the test bus, 17 fF
   * - EN_REP_B, EN_DET_B
     - output
     - pfet_01v8_lvt gate of the test bus, 63 fF
   * - VDD, VSS
     - supply
     - shared 1.8 V rail

The gate loads are the on-state capacitances of the test bus devices, taken from a small-signal run of the two gates at tt with their channels at 0.9 V.

Verification
------------

The testbench (rtl/test_decoder_tb.sv) holds the decoder against a separate table of the four codes. It applies every code after every code, so each of the 16 transitions is checked, and it applies every code after each of the 12 TEST values that hold an X or a Z. The reset test starts from TEST at X and then Z, as before the SoC register is reset, and checks the outputs once reset holds TEST at 00. A monitor counts a failure whenever an output is X or Z while TEST is known. The bench makes 81 checks, and the logic bench (benches/logic.py) runs it in Icarus and prints its failure count. Icarus exits with 0 after a failed check, so the logic bench fails on a missing count line, a compile error or a count that differs from the bench's own error lines.

Flow
----

``make flow`` runs flow/run.sh, which calls the ORFS makefile with flow/config.mk into build/flow and then writes the analog netlist. HOME and the XDG folders are set inside build/flow for the run, because Yosys keeps a command history and KLayout a settings folder there.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - platform, front end
     - sky130hd, slang
   * - corners
     - slow (ss_100C_1v60), fast (ff_n40C_1v95), with a hold margin of 0.1 ns
   * - die, core
     - 45 um by 45 um, core from 5 um to 40 um
   * - port buffers
     - sky130_fd_sc_hd__buf_2 on every port

The kit has no 1.62 V slow library, so the slow corner is the 1.60 V one. flow/test_decoder.sdc is the project's own constraint file, and the flow bench times against it rather than against the flow's rewritten copy.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - virtual clock soc_clock
     - 31.25 ns (32 MHz), uncertainty 0.2 ns setup and 0.05 ns hold
   * - input delay of TEST0, TEST1
     - 0.5 ns least, 10 ns greatest
   * - output delay of every output
     - 0 ns least, 10 ns greatest
   * - input drive
     - 1 kohm
   * - output loads
     - 0.02 pF on EN_REP and EN_DET, 0.07 pF on EN_REP_B and EN_DET_B
   * - derates
     - 0.95 early and 1.05 late, on cell and net delays

The flow bench (benches/flow.py) reads the routed DRC count from the route step's metrics and times 6_final.odb with flow/timing.tcl in OpenROAD, at the slow and fast libraries, setup and hold. ORFS extracts one SPEF from the platform's single OpenRCX model, so both corners are timed with the same wire parasitics, and the bench prints a note that says so. Any warning of the timing run, such as a port that the SDC misses, fails the bench.

Analog netlist
--------------

write_cdl turns 6_final.odb into SPICE of sky130_fd_sc_hd cells, with the kit's cell SPICE as masters. flow/netlist.py renames that subcircuit to test_decoder_routed, adds a capacitor to VSS on every routed net with the net's total capacitance from 6_final.spef, coupling included, and wraps it in test_decoder with the port order above. cells/coexist_lna.spice includes the built file, build/flow/test_decoder.spice, so no copy is committed.

The kit's cell SPICE has no junction areas. Every kit cell of the routed netlist is therefore listed in signoff/lna.toml with ``parasitics = "c"``, and signoff extracts it from the kit's own layout. test_decoder itself is not a listed cell, because a listed parent is simulated with its children from the kit's SPICE. flow/netlist.py stops the build if the routed netlist uses a kit cell that is not listed that way.

Results
-------

The figures below were run by hand on commit 7ef22e1 with ``signoff sim signoff/lna.toml logic`` and ``signoff sim signoff/lna.toml flow``, outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - logic.failures
     - 0 of 81 checks
   * - flow.route_drc_errors
     - 0
   * - setup slack, slow
     - 10.022 ns
   * - hold slack, slow
     - 0.995 ns
   * - setup slack, fast
     - 10.665 ns
   * - hold slack, fast
     - 0.640 ns
   * - flow.worst_slack_ns
     - 0.640 ns

The routed decoder has 10 logic cells (four two-input gates and six port buffers) and 14 tap cells, with 64 transistors against the 16 of the hand-written decoder. ``make flow`` took 59 s.

The benches that see the decoder were run with ``signoff sim`` at the named corners, with lna_core, bias_mirror, rail_filter and the decoder's kit cells extracted and the other cells schematic. The previous figures are those of the hand-written decoder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Hand-written decoder
     - Routed decoder
   * - testbus.replica_error_pct
     - tt
     - -0.74488 %
     - -0.74488 %
   * - testbus.gain_step_db
     - tt
     - 0.00015 dB
     - 0.00015 dB
   * - power.total_mw
     - tt
     - 1.71 mW
     - 1.7053 mW
   * - system.gain_db
     - tt
     - 20.659 dB
     - 20.66 dB
   * - system.check_failures
     - tt
     - 0
     - 0
   * - system.gain_db
     - ss_cold
     - 20.26 dB
     - 20.261 dB
   * - system.check_failures
     - ss_cold
     - 0
     - 0

The testbus run was made without its mismatch samples (``--samples 0``). The whole-circuit bench takes about a third more CPU time with the routed decoder, which the note on that bench's CPU time describes.
