.subckt bias_ref VDD PB ON ON_B VSS

* pmos mirror
XMPA1 NGATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA2 NGATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* beta multiplier
XMA NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB1 PB NGATE REF_SOURCE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2 PB NGATE REF_SOURCE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB3 PB NGATE REF_SOURCE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB4 PB NGATE REF_SOURCE VSS sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS REF_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10.2

* start-up leg
* RK is a copy of RS, so the start-up testbench reads the leg's share of the
* reference current as the ratio of KICK_SOURCE to REF_SOURCE. Resize both together.
* two 8 um pull-ups in series, since the kit's pfet card is invalid at L = 20 um
XMPU_1 PULL_UP ON_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU_2 KICK ON_B PULL_UP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSENSE KICK NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKICK PB KICK KICK_SOURCE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK KICK_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10.2

* power-down
* KICK is clamped as well as the pull-ups cut, because with PB held at VDD a floating
* KICK would let the kick device draw a few hundred uA through RK.
XMOFF_PB PB ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF_NGATE NGATE ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF_KICK KICK ON_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos gate line to supply
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CWIRE_PB PB VSS 3f

.ends
