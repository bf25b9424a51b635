.subckt detector IN VBD DET VDD VSS

* coupling and gate bias
* About 160 fF, ten times GATE's own capacitance, so that at least 90 % of OUT's swing
* reaches the gate while OUT sees only the series pair, 13.5 fF at tt (extracted).
XCCOUPLE IN GATE sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* About 102 kohm as drawn in five segments, 250 times the coupling capacitor's reactance
* at 2.44 GHz, while GATE still settles to VBD with an 18 ns time constant.
XRBIAS VBD GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100

* rectifier
* VBD is a diode voltage near threshold, so the source settles only some 50 to 100 mV
* above ground and the device runs in weak inversion at 1 to 3 uA. One 6 um finger keeps
* its gate small against the coupling capacitor, which passes 92 % of OUT's swing at tt
* (extracted, with 5 fF from GATE to VSS).
XMDET VDD GATE DET VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold
* About 41 kohm as drawn in two segments, so the device's 2 uA sets DET near 83 mV at tt.
XRHOLD DET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
* 1 pF with RHOLD gives DET a 42 ns time constant, about 100 carrier periods, so the carrier
* leaves little ripple while the shift from a -40 dBm tone drifts under 15 uV over the
* last 40 ns of a 200 ns tone at tt.
XCHOLD DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends
