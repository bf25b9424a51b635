.subckt detector IN VBD DET VDD VSS

* coupling and gate bias
XCCOUPLE IN GATE sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XRBIAS VBD GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100

* rectifier
* VBD is a diode voltage near threshold, so the source settles only some 50 to 100 mV
* above ground and the device runs in weak inversion at 1 to 3 uA. One 6 um finger keeps
* its gate small against the coupling capacitor, which passes 94 % of OUT's swing at tt.
XMDET VDD GATE DET VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold
XRHOLD DET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCHOLD DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wire loads
CWIRE_IN IN VSS 3f
CWIRE_GATE GATE VSS 2f

.ends
