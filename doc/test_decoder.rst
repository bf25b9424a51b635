Test decoder
============

The test decoder turns EN, LOW_GAIN and the two TEST pins into the power-down controls of the bias, the gate drives of the test bus and the gain-step controls of the cascode. It is static logic with no register. EN, LOW_GAIN and TEST are written by an SoC register clocked at 32 MHz, and the SoC holds them at 0 during reset, so the IP comes up powered down in normal gain with the bus off. The decoder is written in SystemVerilog (rtl/test_decoder.sv), synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd, and the routed netlist is the decoder of every analog bench.

.. list-table::
   :header-rows: 1

   * - EN
     - TEST1 TEST0
     - Selects
     - ON
     - ON_B
     - EN_REP
     - EN_REP_B
     - EN_DET
     - EN_CLAMP
   * - 0
     - any
     - power-down, also during SoC reset
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 1
     - 00
     - bus off
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 1
     - 01
     - replica current to ATEST
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 1
     - 10
     - detector voltage to ATEST
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
   * - 1
     - 11
     - bus off (reserved)
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1

The gain step is decoded in every test code. Power-down holds the cascode's switches in their normal-gain state, where every gate line sits at VB2 or VSS, and bias_mirror clamps VB2 to VSS.

.. list-table::
   :header-rows: 1

   * - EN
     - LOW_GAIN
     - Selects
     - LOW
     - LOW_B
   * - 0
     - any
     - power-down, also during SoC reset
     - 0
     - 1
   * - 1
     - 0
     - normal gain
     - 0
     - 1
   * - 1
     - 1
     - low gain
     - 1
     - 0

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Load or source
   * - TEST0, TEST1, EN, LOW_GAIN
     - input
     - SoC register through 1 kohm (the benches' pin_driver)
   * - ON, ON_B
     - output
     - power-down switches and clamps of bias_ref and bias_mirror
   * - EN_REP, EN_DET
     - output
     - nfet_01v8_lvt gates of the test bus, 17 fF each
   * - EN_REP_B
     - output
     - pfet_01v8_lvt gate of the replica's transmission gate, 63 fF
   * - EN_CLAMP
     - output
     - gate of the ATEST clamp
   * - LOW, LOW_B
     - output
     - gates of the cascode's gate-line switches in lna_core
   * - VDD, VSS
     - supply
     - shared 1.8 V rail

The gate loads of the test bus are the on-state capacitances of its devices, taken from a small-signal run of the gates at tt with their channels at 0.9 V. The SDC gives ON and ON_B 0.05 pF, above the gate area that they drive.

Verification
------------

The testbench (rtl/test_decoder_tb.sv) holds the decoder against a separate table of its states. It applies every combination of LOW_GAIN, EN, TEST1 and TEST0 after every other, so each of the 256 transitions is checked, and it applies every combination after each of the 64 input values that hold an X or a Z on one input while the others are known. The reset test starts from every input at X and then Z, as before the SoC register is reset, and checks the outputs once reset holds every input at 0. A monitor counts a failure whenever an output is X or Z while every input is known. The bench makes 1537 checks, and the logic bench (benches/logic.py) runs it in Icarus and prints its failure count. Icarus exits with 0 after a failed check, so the logic bench fails on a missing count line, a compile error or a count that differs from the bench's own error lines.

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
   * - input delay of TEST0, TEST1, EN, LOW_GAIN
     - 0.5 ns least, 10 ns greatest
   * - output delay of every output
     - 0 ns least, 10 ns greatest
   * - input drive
     - 1 kohm
   * - output loads
     - 0.02 pF on EN_REP, EN_DET, EN_CLAMP, LOW and LOW_B, 0.07 pF on EN_REP_B, 0.05 pF on ON and ON_B
   * - derates
     - 0.95 early and 1.05 late, on cell and net delays

The flow bench (benches/flow.py) reads the routed DRC count from the route step's metrics and times 6_final.odb with flow/timing.tcl in OpenROAD, at the slow and fast libraries, setup and hold. ORFS extracts one SPEF from the platform's single OpenRCX model, so both corners are timed with the same wire parasitics, and the bench prints a note that says so. Any warning of the timing run, such as a port that the SDC misses, fails the bench.

Analog netlist
--------------

write_cdl turns 6_final.odb into SPICE of sky130_fd_sc_hd cells, with the kit's cell SPICE as masters. flow/netlist.py renames that subcircuit to test_decoder_routed, adds a capacitor to VSS on every routed net with the net's total capacitance from 6_final.spef, coupling included, and wraps it in test_decoder with the port order above. cells/coexist_lna.spice includes the built file, build/flow/test_decoder.spice, so no copy is committed.

The kit's cell SPICE has no junction areas. Every kit cell of the routed netlist is therefore listed in signoff/lna.toml with ``parasitics = "c"``, and signoff extracts it from the kit's own layout. test_decoder itself is not a listed cell, because a listed parent is simulated with its children from the kit's SPICE. flow/netlist.py stops the build if the routed netlist uses a kit cell that is not listed that way.

Results
-------

The logic bench's failure count, the routed DRC count and the slack at each corner are listed in the datasheet under Key parameters, from the CI run that the datasheet names.
