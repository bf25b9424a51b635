# coexist-lna

coexist-lna is the 2.4 GHz IEEE 802.15.4 receive LNA of a low-power radio SoC on SKY130. It is a single-inductor cascode that drives the gates of the following mixer with at least 12 dB of voltage gain from about 0.9 mA, on the 1.8 V rail that it shares with the baseband logic. The only inductor is the off-core gate inductor (Q = 8), which resonates M1's input capacitance and supplies most of the real part of the match. A res_high_po load sets the gain, and a constant-gm reference with the same resistor type holds gm times Rload over process and temperature. A load-rail filter keeps the logic's ripple off the drain load, an envelope detector reads the output level, and an analog test bus brings a 1:10 replica of M1's current or the detector's voltage out to one pin.

Every analog block is a hand-written SPICE subcircuit on the sky130A PDK. The core, the bias mirror and the rail filter are drawn by a klayout.db script from Magic's own device generators, are clean in KLayout and Magic DRC, match their schematics in netgen LVS, and are simulated from their capacitance-only extractions in every bench. The bias reference, the detector and the test bus stay schematic, with junction areas and estimated wire loads. The test decoder is SystemVerilog, placed and routed by the kit's stock OpenROAD flow, and every bench simulates its routed netlist of sky130_fd_sc_hd cells, with the cells extracted from the kit's layout and the routed wires' capacitance from the flow's SPEF (doc/test_decoder.rst).


The datasheet, doc/datasheet.rst, is the reference for the IP. It gives the pins, the operating conditions, the key parameters over the corners and mismatch with the view and run behind each figure, the main curves, the Verilog-A model with its fitted parameters at every corner, and the layouts.

```
                   off core                 coexist_lna
 50 ohm source --- Lg, Q = 8 ---RFIN--> lna_core ---------------------------------OUT--> mixer gates
                                          ^   ^   |REP        |
                              VBG, VB2    |   |   |        detector --DET--+
          bias_ref --PB--> bias_mirror ---+   |   |           ^ VBD         |
                                  |           |   +--> test_bus <-----------+--ATEST
 VDD --> rail_filter --VDDF-------+-----------+           ^
                                                   test_decoder <--TEST1, TEST0
```

## Results

The extracted figures come from `signoff run signoff/lna.toml` as run by .ci/run on a clean clone of commit 136efde, with lna_core, bias_mirror and rail_filter simulated from their extracted layouts and the other cells from their schematics. signoff's own table marks these figures "on the schematic", because four listed cells have no layout. The schematic figures come from `signoff sim signoff/lna.toml ac noise compression supply testbus power startup stability detector system loops --schematic` on the cells and benches of the same commit. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners of the specification's limits.

The gate inductor (16.6 nH) resonates the extracted core's input capacitance of about 256 fF. The schematic has only 193 fF at RFIN, so the same inductor leaves it detuned, which is why its S11 and NF columns are poor.

| row | limit | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ss_cold extracted | ss_cold schematic | ff_cold extracted | ff_cold schematic | unit |
|---|---|---|---|---|---|---|---|---|---|---|
| gain, least over 2.4 to 2.4835 GHz | at least 12 | 20.67 | 20.19 | 20.42 | 19.60 | 20.28 | 19.89 | 21.15 | 20.81 | dB |
| S11, greatest over the band | at most -8 | -18.39 | -3.21 | -16.56 | -2.93 | -17.69 | -3.39 | -16.48 | -3.28 | dB |
| NF at 2.44 GHz | at most 6 | 3.90 | 4.24 | 4.66 | 5.14 | 3.38 | 3.65 | 3.05 | 3.25 | dB |
| input P1dB at 2.44 GHz | at least -28 | -18.62 | -19.09 | -18.73 | -18.74 | -18.05 | -19.05 | -17.77 | -18.67 | dBm |
| supply rejection, least over 100 MHz to 2.5 GHz | at least 15 | 26.3 | 25.9 | 29.0 | 28.6 | 28.0 | 27.7 | 23.6 | 23.1 | dB |
| ATEST current error, untrimmed | within 15 | -0.74 | -0.74 | -0.32 | -0.32 | -0.65 | -0.65 | -1.20 | -1.20 | % |
| ATEST current error, 20 mismatch samples at tt | within 15 | -5.16 to +6.25 | -8.94 to +2.16 | | | | | | | % |
| total power at tt, bus off | at most 3.2 | 1.71 | 1.71 | | | | | | | mW |
| gain step, bus off to replica (stretch) | within 0.2 | 0.00015 | -0.00007 | -0.00009 | -0.00001 | -0.00016 | -0.00005 | 0.00027 | -0.00007 | dB |
| detector gain estimate error (stretch) | within 1 | -0.09 | -0.03 | -0.08 | -0.04 | -0.13 | -0.07 | -0.10 | -0.04 | dB |
| whole-circuit gain, every TEST code | at least 12 | 20.66 | 20.72 | 20.41 | 20.12 | 20.26 | 20.39 | 21.14 | 21.39 | dB |
| start-up from the supply ramp | at most 2 | 0.87 | 0.81 | 1.23 | 1.15 | 1.53 | 1.44 | 0.58 | 0.53 | us |
| start-up from zero current | at most 2 | 0.87 | 0.82 | 1.13 | 1.08 | 1.05 | 1.00 | 0.56 | 0.53 | us |
| stability factor mu, least from 10 MHz to 20 GHz | at least 1 | 1.24 | 1.35 | 1.19 | 1.28 | 1.21 | 1.30 | 1.31 | 1.39 | |
| beta multiplier loop gain at 1 kHz (own row) | at most 1 | 0.556 | 0.556 | 0.552 | 0.552 | 0.539 | 0.539 | 0.549 | 0.549 | |
| diode replica phase margin (own row) | at least 60 | 115.3 | 115.4 | 115.3 | 115.4 | 115.2 | 115.3 | 115.3 | 115.5 | deg |

The CI run ended SIGNOFF OPEN for signoff/lna.toml, with 18 of 22 spec items met. The four open items are the rows that have no bench yet: the Verilog-A model's gain agreement, and the test decoder's logic bench, routed DRC and slack. They stand in signoff/pending with the parts not built yet. The planted fault that opens the start-up leg was caught by the startup_zero row. signoff/lna_core.toml, bias_mirror.toml and rail_filter.toml each ended SIGNOFF PASS, and the planted layout fault (an open via in one replica cascode finger) was caught by the core's LVS.

In the same CI run the project's own rows held the noise bench's 50 ohm pad at 3.01 dB at every corner, M1's current within 1 % with the stability ports in place, and the whole-circuit bench's checks of every TEST code at zero failures. The startup bench recorded a power-up in-rush of 1.91 mA peak against 0.95 mA settled at tt and 2.24 mA against 0.98 mA at ff_cold, with M1's current peaking at 2.2 and 2.5 times its settled value.

Records made outside CI on the extracted cells sit in doc/, each page generated by `make crossings`, `make mismatch` or `make settling` and naming its run.

| record | result |
|---|---|
| eight crossings of process, supply, temperature and passives | every figure met. The least margins were S11 of -15.63 dB, NF of 4.37 dB and P1dB of -19.20 dBm (ss, 1.62 V, 85 C, low passives), and start-up of 1.32 us (ss, 1.98 V, -40 C, high passives) |
| replica error, 300 samples | sigma 3.16 % and worst +9.58 % at tt, sigma 4.09 % and worst +12.78 % at ss_cold |
| gain and S11, 20 samples at tt | gain sigma 0.34 dB, least 20.32 dB, and S11 sigma 0.24 dB, greatest -17.53 dB |
| compression held for 1.5 us at ss_hot | the 20-period CI bench reads P1dB 0.61 dB high (-18.73 dBm against -19.34 dBm settled), 8.66 dB inside the limit |

## Layout

| cell | size | area | contents |
|---|---|---|---|
| lna_core | 93.80 um by 64.96 um | 6093 um2 | M1's 20 fingers and M1R's 2 in one 24-finger row with a dummy at each end and M1R at the centre, every gate contacted at both ends, M2 and M2R above in the same order, Rload, Rgb, two Cdc and three VB2 MIM units, a p-tap ring |
| bias_mirror | 97.12 um by 54.21 um | 5265 um2 | the ten PMOS fingers in one row in the order r c r r d c r r c r (replica, cascode diode, detector), MDR beside MCR, seven MIM units |
| rail_filter | 235.11 um by 347.19 um | 81628 um2 | res_generic_po resistor and 70 MIM units of 30 um at a 33 um pitch |

The three cells take 0.093 mm2 together. The areas come from the lvs check of each cell's configuration in the CI run above. The pictures are made by `make pictures` from the built GDS.

![lna_core](doc/layout_lna_core.png)
![bias_mirror](doc/layout_bias_mirror.png)
![rail_filter](doc/layout_rail_filter.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | shared rail, 1.62 to 1.98 V |
| RFIN | input | inner end of the off-core gate inductor |
| OUT | output | mixer gate drive, DC level near 1.35 V at typical |
| TEST1, TEST0 | input | 00 bus off, 01 replica current, 10 detector voltage, 11 bus off (reserved); 00 during SoC reset |
| ATEST | analog | held at 0.9 V by the tester in code 01, read by a voltmeter in code 10 |

## Cells

| cell | contents | view |
|---|---|---|
| lna_core | M1 as 20 fingers of 4.5 um by 0.3 um, cascode M2, Rload (res_high_po, about 243 ohm), Cdc, Rgb (about 30 kohm), replica M1R and M2R of two fingers | drawn |
| bias_ref | beta multiplier with a res_high_po resistor, start-up leg, PB decoupled to VDD | schematic |
| bias_mirror | PMOS outputs from PB, cascoded diode replica of one M1 finger, VB2 and detector bias | drawn |
| rail_filter | res_generic_po series resistor and cap_mim_m3_1 shunt capacitors | drawn |
| detector | square-law NMOS rectifier AC-coupled from OUT, with an RC hold | schematic |
| test_bus | two low-threshold transmission gates, REP and DET to ATEST | schematic |
| test_decoder | static decode of TEST[1:0] in SystemVerilog, routed on sky130hd | routed netlist, kit cells extracted |
| coexist_lna | top level, wires the cells above | schematic |

## Use

```
make sim        # the whole circuit at typical, from the supply ramp through every TEST code
make test       # pytest of the measurement code, the layout and the decoder flow, then signoff run on each configuration in signoff/
make layout     # build/gds/lna_core.gds, bias_mirror.gds and rail_filter.gds from layout/draw.py
make flow       # the decoder through OpenROAD, and its routed netlist build/flow/test_decoder.spice
make model      # build/model/lna.osdi from model/lna.va with OpenVAF
make crossings  # records outside CI, written into doc/
make mismatch
make settling
make model-records
make curves MODEL=build/records/model/curves   # the datasheet's curves, after make mismatch and make model-records
make pictures
```

The targets build a Python environment in build/venv from requirements.txt on first use. They need ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the design machines. `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which `make test` prints at the end.

| folder | contents |
|---|---|
| cells | one subcircuit per analog block, and the top level |
| model | the Verilog-A model of the LNA |
| rtl | the test decoder and its Icarus testbench |
| flow | the decoder's OpenROAD configuration, its SDC, the flow and timing scripts, and the netlist generator |
| layout | the layout script, its device list for Magic's generators, one drawing module per drawn cell, and the picture script |
| benches | ngspice testbenches, the common harness, the loop, model, logic, flow, record, curve and datasheet commands, and the post-processing of the compression, stability and system benches |
| measure | Python measurement code for raw files, reflection, stability, compression and the model's fit |
| tests | pytest cases of the measurement code, their inputs, and the planted faults |
| signoff | sign-off configurations, the specification's limits and the pending list |
| doc | the datasheet, the design review, the test decoder's description, the records made outside CI, curves and layout pictures, and notes on each design failure met |
