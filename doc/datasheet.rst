=====================
coexist-lna datasheet
=====================

coexist-lna is the 2.4 GHz IEEE 802.15.4 receive LNA of a low-power radio SoC on the SKY130 PDK. It takes the antenna signal through an off-core gate inductor and drives the gates of the following mixer with at least 12 dB of voltage gain, from about 0.9 mA on the 1.8 V rail that it shares with the baseband logic.

The amplifier is a single-inductor cascode. The gate inductor Lg resonates the input capacitance of the common-source device M1, and the inductor's own series loss supplies most of the 50 ohm real part of the match, so there is neither a source-degeneration nor a load inductor. M1 runs in moderate inversion, and a cascode M2 isolates its drain from the load. The res_high_po drain load Rload sets the gain. A constant-gm beta-multiplier reference with a resistor of the same type holds gm times Rload over process and temperature, and a cascoded diode replica of one M1 finger sets M1's gate through a high-value poly resistor and a MIM DC block. Rload is fed from a filtered copy of the supply (VDDF), which keeps the logic's ripple off the output.

An envelope detector on the output and a two-finger replica of M1 can be switched to the test pin ATEST by the test code TEST[1:0], so that the gain and the bias current can be checked on a tester. The EN input powers the IP down, so that a duty-cycled receiver draws only leakage while it sleeps. The LOW_GAIN input steps the gain down by about 12 dB for strong Wi-Fi and Bluetooth signals in the same band, without moving the input match or the supply current.

Block diagram
=============

.. code-block:: none

                      off core                 coexist_lna
    50 ohm source --- Lg, Q = 8 ---RFIN--> lna_core ---------------------------------OUT--> mixer gates
                                             ^   ^   |REP        |
                                 VBG, VB2    |   |   |        detector --DET--+
             bias_ref --PB--> bias_mirror ---+   |   |           ^ VBD         |
                ^ ON, ON_B      ^ ON, ON_B       |   +--> test_bus <-----------+--ATEST
    VDD --> rail_filter --VDDF-------------------+           ^
                 LOW, LOW_B to lna_core <------------ test_decoder <--TEST1, TEST0, EN, LOW_GAIN

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
     - View
   * - lna_core
     - M1 (20 fingers of 4.5 um by 0.3 um), cascode M2 in a fixed group of 5 fingers, a switched output group of 15 and a steering group M2S of 15 that dumps into VDDF, the two gate-line switches with a MIM capacitor on each line, Rload (res_high_po, about 243 ohm), Cdc (one MIM unit), Rgb, replica M1R and M2R of two fingers, VB2 decoupling
     - drawn
   * - bias_ref
     - beta multiplier with a res_high_po resistor, start-up leg, PB decoupled to VDD, power-down switches
     - drawn
   * - bias_mirror
     - PMOS outputs from PB, cascoded diode replica of one M1 finger, VB2 and detector bias, a start-up sense that compares VB2 with a tracking copy of the replica's cascode and drives the boost and bypass, power-down clamps, MIM decoupling
     - drawn
   * - rail_filter
     - res_generic_po series resistor, 16 stacked units of cap_mim_m3_2 over cap_mim_m3_1, and nfet_01v8 gate capacitance beneath them
     - drawn
   * - detector
     - square-law NMOS rectifier AC-coupled from OUT, biased from VBD, with an RC hold
     - drawn
   * - test_bus
     - a low-threshold transmission gate from REP to ATEST, an NMOS that holds REP up from VDD while the bus is off, a low-threshold PMOS follower from DET onto ATEST in a well of its own with its drain cut and its own pull-up mirror off outside code 10, and an ATEST clamp to VSS
     - drawn
   * - test_decoder
     - static decode of EN, LOW_GAIN and TEST[1:0], synthesised from SystemVerilog and routed on sky130_fd_sc_hd
     - routed netlist

Pins
====

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - 1.8 V
     - shared rail, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
     - ground and substrate
   * - RFIN
     - input
     - RF
     - inner end of the off-core gate inductor
   * - OUT
     - output
     - RF
     - mixer gate drive, DC level near 1.35 V at typical
   * - TEST1, TEST0
     - input
     - 1.8 V logic
     - test code, 00 during SoC reset
   * - EN
     - input
     - 1.8 V logic
     - 1 amplifier on, 0 power-down, 0 during SoC reset
   * - LOW_GAIN
     - input
     - 1.8 V logic
     - 0 normal gain, 1 low gain, 0 during SoC reset
   * - ATEST
     - analog
     - test
     - replica current in code 01, detector voltage in code 10, held at VSS otherwise

.. list-table:: Modes and test codes
   :header-rows: 1

   * - EN
     - TEST1 TEST0
     - Mode
     - ATEST
   * - 0
     - any
     - power-down, leakage only
     - held at VSS
   * - 1
     - 00
     - amplifier on, bus off (normal operation)
     - held at VSS
   * - 1
     - 01
     - replica current
     - a tenth of M1's drain current, with ATEST held at 0.9 V by the tester
   * - 1
     - 10
     - detector voltage
     - the detector's DC voltage, read by a high-impedance voltmeter
   * - 1
     - 11
     - amplifier on, bus off (reserved)
     - held at VSS

Gain step
=========

With LOW_GAIN high (and EN high) the decoder drives LOW high. The cascode's switched output group then turns off and its copy, the steering group M2S, turns on, so that only the fixed group's quarter of M1's signal current reaches Rload and the rest returns into VDDF. M1, its gate network and DRAIN1 see twenty conducting cascode fingers in either gain, so the input match does not move, and the supply current and VDDF do not change, so the shared rail sees no load step. OUT's DC level rises by the Rload drop that the step removes. Each switched gate line is driven between VB2 and VSS by an inverter supplied from VB2 and has its own MIM capacitor to VSS, which holds the gates at RF ground. At each edge the line being connected draws its charge from VB2, which droops for about 0.2 us. The start-up sense in bias_mirror does not fire on that droop.

The low gain's NF is higher than the normal gain's, because Rload's noise is not stepped down with the signal, and its input P1dB is set by M1's own peak current rather than by the output swing. The step over the band, the low-gain S11, NF and P1dB, the settling after an edge, the supply current in low gain against normal gain, VB2's droop at each edge and the stability factor in low gain are listed under Key parameters. The low-gain NF at ss_hot and P1dB at tt miss their targets (9 dB and -16 dBm) by 0.75 dB and 0.07 dB, as the section Sign-off states.

.. list-table:: Gain modes
   :header-rows: 1

   * - EN
     - LOW_GAIN
     - Mode
     - Cascode fingers to OUT
     - Cascode fingers to VDDF
   * - 0
     - any
     - power-down
     - none
     - none
   * - 1
     - 0
     - normal gain
     - 20
     - none
   * - 1
     - 1
     - low gain
     - 5
     - 15

Power-down and wake-up
======================

With EN low the decoder drives ON low and ON_B high. bias_ref then holds PB at VDD and its NMOS gate line at VSS, cuts the pull-up chain of its start-up leg and clamps the leg's kick device off. bias_mirror clamps VBG, VB2, VBD and its start-up nodes to VSS, so M1, M2, the replica and the detector carry no current, and OUT and VDDF rest at VDD. The rail filter's capacitors stay charged, so a wake-up draws no in-rush into them. The test bus is off and ATEST is held at VSS.

When EN rises the clamps release and the start-up leg restarts the reference. While the replica's cascode MCR is starved, the mirror's start-up stage bypasses it and a PMOS charges VB2 from VDD up to the hand-off, so the replica cannot pull M1's gate above its settled level. The stage compares VB2 with a tracking reference, a diode-connected copy of MCR over a resistor that stands for the replica's saturation voltage, so it also fires after a supply dip with EN high that leaves VB2 partly charged, and rests below MCR's drain in normal operation. The wake-up time to a ready amplifier is counted from EN's edge until M1's current is within 5 % and the gain at 2.44 GHz within 0.2 dB of their settled values, whichever is later. Both times are listed under Key parameters. The bias keeps no memory of an earlier state. The supply may ramp with EN already low, and EN may be cycled at any rate that leaves each state for its settling time. The power-down current, the wake-up time, the peak of M1's current on the way and the in-rush at wake-up are listed under Key parameters.

Test bus use
============

In code 01 the replica M1R, with its cascode M2R, carries a tenth of M1's drain current out through ATEST, which the tester holds at 0.9 V. In code 10 a PMOS follower drives ATEST from DET, about 0.7 V above it, and the tester reads ATEST with a voltmeter. The follower's drain is cut and its pull-up is off outside code 10, so in code 01 it draws nothing from the tester's hold. While no code reads the replica, an NMOS holds REP up from VDD, so that the replica carries its current in every code and switching it onto the bus does not move the charge of its channels into VBG and VB2 (note on the replica's hold on the test bus). The replica's current, about a tenth of M1's, is therefore drawn from VDD in every code with EN high. In codes 00 and 11 and in power-down ATEST is clamped to VSS. At the four corners of the datasheet the buffer draws 0.3 to 0.7 mA in code 10. At fast process, 1.98 V and 85 C it draws more than 0.7 mA.

ATEST must be held at 0 V by the tester while VDD is down. The replica's transmission gate has a PMOS whose gate is low while VDD is still low, so a tester that drives ATEST during the ramp would push current into the chip.

The detector's gain estimate is read in the following order, which the tester bench runs on a 150 pF line at every corner.

.. list-table:: Tester procedure
   :header-rows: 1

   * - Step
     - Code
     - Tester
     - Time
   * - 1
     - 01
     - close the 0.9 V hold after the code is written, read the current at least 0.5 us after the hold closes, open the hold before the next code
     - 0.6 us
   * - 2
     - 11
     - let ATEST go, the IP clamps it to VSS
     - 0.2 us or more
   * - 3
     - 10
     - read ATEST with the RF input quiet, at least 2 us after the code edge
     - 2 us or more
   * - 4
     - 10
     - apply the -40 dBm tone and read ATEST again at least 0.2 us later; the difference is the detector's shift
     - 0.2 us or more

The current read in step 1 settles slowly, because the follower's gate capacitance couples DET to ATEST when the hold closes (3.4 % high after 0.1 us of hold at tt, note on the detector buffer). With these times the gain estimate holds within 1 dB on a line of up to about 230 pF at ss_hot, the worst corner (tester bench with the line swept, note on the detector buffer). A longer line needs longer waits in proportion. The error on a 150 pF line at each corner is listed under Key parameters (row tester_gain_error).

Operating conditions
====================

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Band
     - 2.4
     - 2.44
     - 2.4835
     - GHz
   * - Gate inductor Lg (off core, Q = 8 at 2.44 GHz)
     -
     - 18
     -
     - nH

The application circuit of the testbench harness contains the following.

- A 50 ohm source and the gate inductor Lg, with its Q = 8 loss as a series resistor
- The mixer pair's gates on OUT, two nfet_01v8 of 20 um by 0.15 um AC-coupled through 2 pF and biased at 0.6 V
- A supply source impedance of 1 ohm and 1 nH
- TEST1, TEST0, EN and LOW_GAIN driven at CMOS levels through 1 kohm, as from an SoC register clocked at 32 MHz
- ATEST on a 10 Mohm voltmeter with the bus off, held at 0.9 V by a source in replica mode, and in the whole-circuit bench a tester's line of 2 pF that holds ATEST at 0 V while VDD comes up, and in the tester bench a line of 150 pF

The gate inductor is sized for the extracted core's input capacitance of about 236 fF. M1's distributed gate resistance, computed from the drawn gate and its feed at each corner's poly sheet and contact resistances (the note on M1's gate resistance), is part of the harness because the PDK's device cards leave it out and the capacitance-only extraction does not see it.

The corners are those of the specification's limits.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low

Key parameters
==============

.. include:: datasheet_parameters.rst

The replica error over 300 fixed-seed mismatch samples at tt and ss_cold, the nine crossings of process, supply, temperature and passives (the power-down current at ff, 1.98 V and 85 C among them), and the compression bench held for 1.5 us are records made outside CI. The pages Mismatch, Crossings and Compression settling hold them, each naming its run.

.. include:: curves.rst

Verilog-A model
===============

model/lna.va is a behavioural model of the whole LNA between RFIN, OUT, VDD and VSS, for system simulation and for the records that are too long for transistors. It is compiled by OpenVAF (``make model``) into build/model/lna.osdi, and ngspice loads it through the sign-off configuration.

The model contains the following.

- A series input of rin and cin from RFIN to ground. Its noise is one white voltage en in series, so rin itself is noiseless.
- A drain current iq + gm v + a2 v^2 + a3 v^3 of the voltage v across cin, held flat beyond vlow and vhigh and cut off smoothly at zero. The a2 term gives the rectified shift of OUT at large signals.
- M2's triode law below vedge, which falls to zero current over vknee below it, so that OUT is bounded between the triode edge and the filtered rail.
- The load rout from the filtered rail, an output conductance gout to ground about vout0, and cout.
- The rail filter rrail and crail from VDD, which carries the supply ripple to OUT.

The model bench (benches/model.py) runs the whole circuit at its corner through the ac, noise, compression and supply decks, with the drawn cells extracted. It fits rin and cin to the input impedance, gm, rout, gout and cout to the gain and the output admittance, rrail and crail to the supply ripple, en to the noise figure, and a2, a3 and vedge together to the eight compression levels and OUT's DC shift. A second fit of the compression corrects for the difference between the first fitted model and its Python copy. The fitted model is then run through the same decks, and the bench prints its gain error at 2.44 GHz against the transistors together with the model's own least gain, S11, NF and P1dB, which rows of their own hold to the specification's limits.

The fitted parameters of the CI run are listed under Key parameters (table Fitted model parameters). The page Model records holds gain and S11 from 1 to 5 GHz, two-tone IIP3 and P1dB across the band on the fitted model at each corner, from ``make model-records``, outside CI.

Test decoder
============

The test decoder is rtl/test_decoder.sv, synthesised, placed and routed by the PDK's stock OpenROAD flow on sky130hd (``make flow``), and its routed netlist of sky130_fd_sc_hd cells is the decoder of every analog run. The page Test decoder gives its constraints, its testbench and its results. Its kit cells are simulated from the kit's own layout, and the routed wires add their capacitance from the flow's SPEF.

Layout
======

Every analog cell is drawn by layout/draw.py from Magic's device generators (``make layout``). Each is clean in the PDK's KLayout deck and in Magic's full DRC, matches its schematic in netgen, and is simulated from its capacitance-only extraction in every bench. Every port of a cell is a pin shape with its label at the cell's edge. The areas are listed under Key parameters (table Drawn cells).

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Contents
   * - lna_core
     - M1's 20 fingers and M1R's 2 in one 24-finger row with a dummy at each end and M1R at the centre, every gate contacted at both ends through bars of 58 contacts; above it M2R at the centre of the cascode row, flanked by devices of 17 and 18 fingers that hold the fixed, switched output and steering groups, every cascode gate contacted at both ends; the two gate-line switches and their MIM capacitors, Rload, Rgb, one Cdc unit over a tapped li shield, three VB2 MIM units, a VSS bus beside the rows
   * - bias_ref
     - the beta multiplier's 1:4 pair in one 13-finger common-centroid row with MA at the centre and a dummy beside every device, the PMOS mirror in one 11-finger row with dummies, RS and RK side by side, the start-up leg and power-down switches, all under PB's one MIM unit
   * - bias_mirror
     - the PMOS fingers in one common-centroid row (replica, cascode diode, detector), MDR, MCR, MDC and the sense's two MCR copies each the centre finger of a row of nine with four shared-diffusion dummies a side, the start-up bypass and boost, the power-down clamps, seven MIM units
   * - rail_filter
     - 16 stacked capacitor units of 27 um (cap_mim_m3_2 over cap_mim_m3_1, drawn from raw layers, VSS on met3 and met5, VDDF on met4), 221 nfet_01v8 gate fingers of 10 um by 4 um beneath them with gates on VDDF, the res_generic_po resistor in the bottom row
   * - detector
     - the coupling capacitor at the IN edge, the detector device beside a p-tap strip, RBIAS and RHOLD as segments under the hold capacitor
   * - test_bus
     - the replica's switches, the ATEST clamp and the follower's cut in one NMOS row, the follower in its own well on ATEST, the VDD-well PMOS row with the pull-up, the pull-up's input leg and the REP hold above, all inside a p-tap ring

The kit's transistor cards carry BSIM4's stress (length of diffusion) model, which no extracted netlist switches on, because the extraction writes no sa or sb. Every device that a current ratio depends on therefore has the surroundings of its partner: the replica diode MDR and the cascodes MCR and MDC are fingers inside rows with dummies, like M1's and M2's rows, and the reference's pair and mirror have a dummy beside every device. layout/draw.py writes the drawn sa and sb of M1's 20 fingers, M1R's 2, the mirror's replica, cascode and sense devices and the reference's pair and mirror into build/layout/stress.spice, and the stress bench sets them beside the same devices with no stress, with the mirror fed from the reference. M1's current moves by the figure listed under Key parameters (row stress). A lone MDR finger, with 0.29 um of diffusion each side, gives +44 % to +59 % on the same bench (note on the stress of the mirror's replica devices).

The macro
---------

layout/coexist_lna.py assembles the macro from the drawn cells and the flow's routed decoder GDS (``make macro``), 239 um by 202 um. The core sits in the lower left with RFIN and OUT straight below it at the lower edge, the rail filter above it, and the detector beside the core's OUT with its coupling plate on OUT's strap. A spine of vertical straps between them and the blocks on the right carries VDDF, VB2, REP, VBG and VSS. The mirror is in the upper right, the reference and the decoder between it and the detector and test bus. Horizontal straps run on met3 and vertical ones on met2, with VDD and VSS trunks between the core and the filter. The decoder's met3 pins are reached by straps drawn over them, because the flow's own labels name no nets in Magic's extraction, and its met5 supply straps are carried out past its edge and down to the trunks. Every port of coexist_lna is a pin shape with its label at the macro's edge.

.. list-table:: Macro pins
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - RFIN, OUT
     - lower
     - met4
   * - ATEST
     - lower
     - met2
   * - VDD, VSS
     - left, 2 um wide
     - met3
   * - TEST0, TEST1, EN, LOW_GAIN
     - right
     - met3

Magic writes the macro's LEF from its GDS (build/lef/coexist_lna.lef), with every shape but the pins as an obstruction. signoff/coexist_lna.toml checks the macro's DRC, its LVS against cells/coexist_lna.spice with the routed decoder's netlist written without wire capacitance, its extraction and its LEF, and simulates the gain row on the extracted macro at every corner.

.. figure:: layout_coexist_lna.png

   coexist_lna, from build/gds/coexist_lna.gds (``make pictures``).

.. figure:: layout_lna_core.png

   lna_core, from build/gds/lna_core.gds (``make pictures``).

.. figure:: layout_bias_ref.png

   bias_ref, from build/gds/bias_ref.gds (``make pictures``).

.. figure:: layout_bias_mirror.png

   bias_mirror, from build/gds/bias_mirror.gds (``make pictures``).

.. figure:: layout_rail_filter.png

   rail_filter, from build/gds/rail_filter.gds (``make pictures``).

.. figure:: layout_detector.png

   detector, from build/gds/detector.gds (``make pictures``).

.. figure:: layout_test_bus.png

   test_bus, from build/gds/test_bus.gds (``make pictures``).

Sign-off
========

The IP is signed off by ``signoff run`` on each configuration in signoff/, which .ci/run calls through ``make test``. signoff/lna.toml holds every row of the specification on the whole circuit, the model, the decoder's logic bench and its flow, and the project's own rows (start-up on the fast ramp and its peak over ramps, restart and supply dips, SENSE at rest and through LOW_GAIN edges, power-down current against the limit and the design's budget, wake-up to a ready amplifier and of M1's current, and its peak, the modes bench, the gain step and the low-gain rows, the stress of the drawn ratio devices, the noise pad, the stability bias, the whole-circuit checks, the two loops and the fitted model's own figures). signoff/startup_sf.toml runs the startup bench at sf, 85 C and 1.62 V with high resistors and capacitors, where a supply dip overshot with the earlier start-up sense and no CI corner showed it. lna_core.toml, bias_ref.toml, bias_mirror.toml, rail_filter.toml, detector.toml and test_bus.toml hold each drawn cell's DRC, LVS, extraction and one row on that cell alone, and coexist_lna.toml holds the macro's DRC, LVS, extraction, LEF and gain.

.. list-table:: Sign-off on a clean clone of commit 982475f
   :header-rows: 1

   * - Configuration
     - ``signoff run``
     - Planted fault caught
   * - signoff/lna.toml
     - OPEN, 45 of 47 spec items, the two open items on the pending list
     - start-up device's drain via left out in bias_ref's layout script (startup_zero, at every corner), start-up pull-up gates drawn to VSS in bias_ref's layout script (powerdown_budget, at every corner), steering switches wired to the wrong phase in the core's layout script (low_gain_step_least, at every corner), beta multiplier resistor generated ten times too long in bias_ref's device list (model_gain_least, at every corner), reserved code decoded as the detector (logic)
   * - signoff/startup_sf.toml
     - PASS, 4 of 4 spec items
     -
   * - signoff/lna_core.toml
     - PASS
     - open via in one replica cascode finger (lvs)
   * - signoff/bias_ref.toml
     - PASS
     -
   * - signoff/bias_mirror.toml
     - PASS
     -
   * - signoff/rail_filter.toml
     - PASS
     -
   * - signoff/detector.toml
     - PASS
     -
   * - signoff/test_bus.toml
     - PASS
     -
   * - signoff/coexist_lna.toml
     - PASS, with the LEF check
     -

Two rows of the project's own miss their targets after three recorded attempts, and stay on the pending list with their best figures: the low-gain NF at ss_hot (9.75 dB against 9 dB) and the low-gain input P1dB at tt (-16.07 dBm against -16 dBm). The note on the gain step in lna_core gives the attempts. The pending list also names the model's wider range, which is not built yet.

Each bench is to stay under 60 s of CPU on one thread at one corner. The note on the benches' CPU times gives each bench's figure and the run that measured it. The whole-circuit bench (system) is over its budget, for the reason that the note on its CPU time gives. CI as a whole took 27 min 32 s on 8 cores.
