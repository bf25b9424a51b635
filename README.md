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

RESULTS_TABLE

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
