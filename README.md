# coexist-lna

coexist-lna is the 2.4 GHz IEEE 802.15.4 receive LNA of a low-power radio SoC on SKY130. It is a single-inductor cascode that drives the gates of the following mixer with at least 12 dB of voltage gain from about 0.9 mA, on the 1.8 V rail that it shares with the baseband logic. The only inductor is the off-core gate inductor (Q = 8), which resonates M1's input capacitance and supplies most of the real part of the match. A res_high_po load sets the gain, and a constant-gm reference with the same resistor type holds gm times Rload over process and temperature. A load-rail filter keeps the logic's ripple off the drain load, an envelope detector reads the output level, and an analog test bus brings a 1:10 replica of M1's current or the detector's voltage out to one pin.

The SoC duty-cycles its receiver, so the IP has a power-down input. With EN low the reference, the mirror, the core and the detector carry no current, the test bus is off and ATEST is held at VSS. When EN rises the reference restarts through its start-up leg and the bias comes up without overshoot.

Every analog block is a SPICE subcircuit on the sky130A PDK. The core, the bias mirror and the rail filter are drawn by a klayout.db script from Magic's own device generators, are clean in KLayout and Magic DRC, match their schematics in netgen LVS, and are simulated from their capacitance-only extractions in every bench. The bias reference, the detector and the test bus are simulated from their schematics with junction areas and estimated wire loads. The decoder of EN and TEST is SystemVerilog, placed and routed by the kit's stock OpenROAD flow, and every bench simulates its routed netlist of sky130_fd_sc_hd cells.

```
                   off core                 coexist_lna
 50 ohm source --- Lg, Q = 8 ---RFIN--> lna_core ---------------------------------OUT--> mixer gates
                                          ^   ^   |REP        |
                              VBG, VB2    |   |   |        detector --DET--+
          bias_ref --PB--> bias_mirror ---+   |   |           ^ VBD         |
             ^ ON, ON_B      ^ ON, ON_B       |   +--> test_bus <-----------+--ATEST
 VDD --> rail_filter --VDDF-------------------+           ^
                                                   test_decoder <--TEST1, TEST0, EN
```

## Key parameters

The coexist-lna datasheet (in doc/) gives every figure with its conditions, the corners, the curves, the model and the layouts. The table below is its key-parameter table, over the corners tt, ss_hot, ss_cold and ff_cold.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | view | limit |
|---|---|---|---|---|---|---|---|
| Voltage gain | 20.67 | 20.42 | 20.28 | 21.15 | dB | extracted | at least 12 |
| Input reflection S11 | -18.39 | -16.56 | -17.69 | -16.48 | dB | extracted | at most -8 |
| Noise figure | 3.904 | 4.66 | 3.38 | 3.05 | dB | extracted | at most 6 |
| Input 1 dB compression point | -18.61 | -18.71 | -18.05 | -17.77 | dBm | extracted | at least -28 |
| Supply rejection at OUT | 26.33 | 29.01 | 28.04 | 23.61 | dB | extracted | at least 15 |
| ATEST current error | -0.7449 | -0.3155 | -0.651 | -1.196 | % | extracted | at least -15, at most 15 |
| Gain step, bus off to replica | 0.00015 | -8.7e-05 | -0.00017 | 0.00027 | dB | extracted | at least -0.2, at most 0.2 |
| Gain estimate error from the detector | -0.08136 | -0.08958 | -0.1265 | -0.09657 | dB | extracted | at least -1, at most 1 |
| Whole-circuit gain | 20.66 | 20.41 | 20.26 | 21.14 | dB | extracted | at least 12 |
| Start-up time | 0.8738 | 1.231 | 1.524 | 0.5821 | us | extracted | at most 2 |
| Start-up time | 0.8695 | 1.126 | 1.052 | 0.5609 | us | extracted | at most 2 |
| Stability factor mu | 1.245 | 1.194 | 1.213 | 1.311 |  | extracted | at least 1 |
| Beta multiplier loop gain | 0.5559 | 0.5523 | 0.5388 | 0.5493 |  | extracted | at most 1 |
| Diode replica phase margin | 115.3 | 115.3 | 115.2 | 115.3 | deg | extracted | at least 60 |
| Model gain error | -0.0063 | -0.0054 | -0.0054 | -0.0072 | dB | model | at least -1, at most 1 |
| Model voltage gain | 20.66 | 20.41 | 20.27 | 21.14 | dB | model | at least 12 |
| Model S11 | -18.33 | -16.51 | -17.7 | -16.51 | dB | model | at most -8 |
| Model noise figure | 3.905 | 4.66 | 3.38 | 3.05 | dB | model | at most 6 |
| Model input P1dB | -18.73 | -18.98 | -17.77 | -17.35 | dBm | model | at least -28 |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | shared rail, 1.62 to 1.98 V |
| RFIN | input | inner end of the off-core gate inductor |
| OUT | output | mixer gate drive, DC level near 1.35 V at typical |
| TEST1, TEST0 | input | 00 bus off, 01 replica current, 10 detector voltage, 11 bus off (reserved); 00 during SoC reset |
| EN | input | 1 amplifier on, 0 power-down; 0 during SoC reset |
| ATEST | analog | held at 0.9 V by the tester in code 01, read by a voltmeter in code 10, held at VSS by the IP otherwise and at 0 V by the tester while VDD is down |

## Cells

| cell | contents | view |
|---|---|---|
| lna_core | M1 as 20 fingers of 4.5 um by 0.3 um, cascode M2, Rload (res_high_po), Cdc (one MIM unit), Rgb, replica M1R and M2R of two fingers | drawn |
| bias_ref | beta multiplier with a res_high_po resistor, start-up leg, PB decoupled to VDD, power-down switches | schematic |
| bias_mirror | PMOS outputs from PB, cascoded diode replica of one M1 finger, VB2 and detector bias, start-up bypass, power-down clamps | drawn |
| rail_filter | res_generic_po series resistor and cap_mim_m3_1 shunt capacitors | drawn |
| detector | square-law NMOS rectifier AC-coupled from OUT, with an RC hold | schematic |
| test_bus | a low-threshold transmission gate from REP, an NMOS switch from DET, an ATEST clamp | schematic |
| test_decoder | static decode of EN and TEST[1:0] in SystemVerilog, routed on sky130hd | routed netlist, kit cells extracted |
| coexist_lna | top level, wires the cells above | schematic |

| view | file |
|---|---|
| schematic | cells/CELL.spice |
| layout | layout/draw.py, with layout/CELL.py and layout/CELL.tcl |
| model | model/lna.va |
| RTL | rtl/test_decoder.sv |
| testbenches | benches/*.sp, with benches/harness.sp |

## Layout

The drawn cells are built into build/gds by `make layout`, and their areas are listed in the datasheet. The pictures are made by `make pictures` from the built GDS.

![lna_core](doc/layout_lna_core.png)
![bias_mirror](doc/layout_bias_mirror.png)
![rail_filter](doc/layout_rail_filter.png)

## Use

```
make sim        # the whole circuit at typical, from the supply ramp through every TEST code
make test       # pytest of the measurement code, the layout and the decoder flow, then signoff run on each configuration in signoff/
make layout     # build/gds/lna_core.gds, bias_mirror.gds and rail_filter.gds from layout/draw.py
make flow       # the decoder through OpenROAD, and its routed netlist build/flow/test_decoder.spice
make model      # build/model/lna.osdi from model/lna.va with OpenVAF
make crossings  # records outside CI, written into doc/, each with JOBS=N cores
make mismatch
make settling
make model-records
make curves MODEL=build/records/model/curves   # the datasheet's curves, after make mismatch and make model-records
make pictures
make datasheet RUN=clone   # the datasheet's parameter tables from the sign-off runs of a clone in which .ci/run ran
```

The targets build a Python environment in build/venv from requirements.txt on first use. They need ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, and the sky130A PDK under PDK_ROOT.

| folder | contents |
|---|---|
| cells | one subcircuit per analog block, and the top level |
| model | the Verilog-A model of the LNA |
| rtl | the test decoder and its Icarus testbench |
| flow | the decoder's OpenROAD configuration, its SDC, the flow and timing scripts, and the netlist generator |
| layout | the layout script, its device list for Magic's generators, one drawing module per drawn cell, and the picture script |
| benches | ngspice testbenches, the common harness, the loop, model, logic, flow, record, curve and datasheet commands, and the post-processing of the compression, stability, system and modes benches |
| measure | Python measurement code for raw files, reflection, stability, compression and the model's fit |
| tests | pytest cases of the measurement code, their inputs, and the planted faults |
| signoff | sign-off configurations, the specification's limits and the pending list |
| doc | the datasheet, the design review, the test decoder's description, the records made outside CI, curves and layout pictures, and notes on each design failure met |

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the design machines. It is a tool that this project needs and does not contain. `make test`, which .ci/run calls, runs `signoff run` on each configuration in signoff/: lna.toml holds every row of the specification on the whole circuit together with the project's own rows, and lna_core.toml, bias_mirror.toml and rail_filter.toml hold each drawn cell's DRC, LVS, extraction and one row on that cell alone. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which `make test` prints at the end. The datasheet's section Sign-off gives the verdicts of the last CI run and the planted faults that it caught.
