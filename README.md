# coexist-lna

coexist-lna is the 2.4 GHz IEEE 802.15.4 receive LNA of a low-power radio SoC on SKY130. It is a single-inductor cascode that drives the gates of the following mixer with at least 12 dB of voltage gain from about 0.9 mA, on the 1.8 V rail that it shares with the baseband logic. The only inductor is the off-core gate inductor (Q = 8), which resonates M1's input capacitance and supplies most of the real part of the match. A res_high_po load sets the gain, and a constant-gm reference with the same resistor type holds gm times Rload over process and temperature. A load-rail filter keeps the logic's ripple off the drain load, an envelope detector reads the output level, and an analog test bus brings a 1:10 replica of M1's current or the detector's voltage out to one pin.

Every block is a hand-written SPICE subcircuit on the sky130A PDK, simulated with junction areas and estimated wire loads. Nothing is drawn yet.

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

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | shared rail, 1.62 to 1.98 V |
| RFIN | input | inner end of the off-core gate inductor |
| OUT | output | mixer gate drive, DC level near 1.35 V at typical |
| TEST1, TEST0 | input | 00 bus off, 01 replica current, 10 detector voltage, 11 bus off (reserved); 00 during SoC reset |
| ATEST | analog | held at 0.9 V by the tester in code 01, read by a voltmeter in code 10 |

## Cells

| cell | contents |
|---|---|
| lna_core | M1 as 20 fingers of 4.5 um by 0.3 um, cascode M2, Rload (res_high_po, about 243 ohm), Cdc, Rgb (about 30 kohm), replica M1R and M2R of two fingers |
| bias_ref | beta multiplier with a res_high_po resistor, start-up leg, PB decoupled to VDD |
| bias_mirror | PMOS outputs from PB, cascoded diode replica of one M1 finger, VB2 and detector bias |
| rail_filter | res_generic_po series resistor and cap_mim_m3_1 shunt capacitors |
| detector | square-law NMOS rectifier AC-coupled from OUT, with an RC hold |
| test_bus | two low-threshold transmission gates, REP and DET to ATEST |
| test_decoder | static CMOS decode of TEST[1:0], hand-written transistors |
| coexist_lna | top level, wires the cells above |

## Results

All figures below are schematic figures from `signoff run signoff/lna.toml` as run by .ci/run on a clean clone of commit 9ddebb7. No layout exists yet, so none is extracted. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners of the specification's limits.

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|
| gain, least over 2.4 to 2.4835 GHz | at least 12 | 21.46 | 21.12 | 20.97 | 22.00 | dB |
| S11, greatest over the band | at most -8 | -17.47 | -14.45 | -18.98 | -18.86 | dB |
| NF at 2.44 GHz | at most 6 | 3.98 | 4.69 | 3.43 | 3.17 | dB |
| input P1dB at 2.44 GHz | at least -28 | -19.34 | -19.40 | -18.62 | -18.57 | dBm |
| supply rejection, least over 100 MHz to 2.5 GHz | at least 15 | 25.9 | 28.6 | 27.7 | 23.1 | dB |
| ATEST current error, untrimmed | within 15 | -0.74 | -0.32 | -0.65 | -1.20 | % |
| ATEST current error, 20 mismatch samples | within 15 | -6.24 to +7.28 | | | | % |
| total power, bus off | at most 3.2 | 1.71 | | | | mW |
| gain step, bus off to replica (stretch) | within 0.2 | -0.00001 | -0.00004 | -0.00003 | -0.00007 | dB |
| detector gain estimate error (stretch) | within 1 | -0.09 | -0.11 | -0.14 | -0.11 | dB |
| whole-circuit gain, every TEST code run | at least 12 | 21.44 | 21.12 | 20.60 | 21.98 | dB |
| start-up from the supply ramp | at most 2 | 0.81 | 1.15 | 1.44 | 0.53 | us |
| start-up from zero current | at most 2 | 0.83 | 1.07 | 1.00 | 0.53 | us |
| stability factor mu, least from 10 MHz to 20 GHz | at least 1 | 1.33 | 1.26 | 1.29 | 1.39 | |

The run ended SIGNOFF OPEN, with 16 of 20 rows met. The four rows not met have no bench yet: the Verilog-A model's gain agreement, and the test decoder's logic bench, routed DRC and slack. They stand in signoff/pending with every other part not built yet (the three layouts, the extracted-core configuration, the model, the decoder RTL, three of the four planted faults, the crossings run and the datasheet). The planted fault that opens the start-up leg was caught by the startup_zero row.

The project's own rows, in the same run, hold the noise bench's 50 ohm pad at 3.01 dB at every corner, M1's current within 1 % with the stability ports in place, and the whole-circuit bench's checks of every TEST code at zero failures.

A 20-sample testbus run at ss_cold, outside CI, gave a worst replica error of +9.86 % (schematic, `signoff sim signoff/lna.toml testbus --corner ss_cold --samples 20`).

## Use

```
make sim     # the whole circuit at typical, from the supply ramp through every TEST code
make test    # pytest of the measurement code, then signoff run on each configuration in signoff/
```

Both targets build a Python environment in build/venv from requirements.txt on first use. They need ngspice, the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the design machines. `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which `make test` prints at the end.

| folder | contents |
|---|---|
| cells | one subcircuit per block, and the top level |
| benches | ngspice testbenches, the common harness, and the post-processing of the compression and system benches |
| measure | Python measurement code for raw files, reflection, stability and compression |
| tests | pytest cases of the measurement code, their inputs, and the planted faults |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | design review, and notes on each design failure met |
