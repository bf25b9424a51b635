stability bench: two-port stability factor mu from 10 MHz to 20 GHz
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}

* ported copy
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 atest coexist_lna
Xidle test1 test0 atest bus_off
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Xlg a rfin gate_inductor
Xmixer out mixer_load
Ccouple out port2 10n
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* plain copy that sets the reference operating point
Xfeedplain source vddplain supply_feed
Xplain vddplain 0 rfinplain outplain test1plain test0plain atestplain coexist_lna
Xidleplain test1plain test0plain atestplain bus_off
Rsourceplain 0 aplain 50
Xlgplain aplain rfinplain gate_inductor
Xmixerplain outplain mixer_load

.control
* M1's current with the ports in place against the plain copy
op
let iported = @m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_5.msky130_fd_pr__nfet_01v8[id]
let iported = iported + @m.xdut.xcore.xm1_6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_10.msky130_fd_pr__nfet_01v8[id]
let iported = iported + @m.xdut.xcore.xm1_11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_15.msky130_fd_pr__nfet_01v8[id]
let iported = iported + @m.xdut.xcore.xm1_16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_17.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_18.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_19.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm1_20.msky130_fd_pr__nfet_01v8[id]
let iplain = @m.xplain.xcore.xm1_1.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_2.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_3.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_4.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_5.msky130_fd_pr__nfet_01v8[id]
let iplain = iplain + @m.xplain.xcore.xm1_6.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_7.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_8.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_9.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_10.msky130_fd_pr__nfet_01v8[id]
let iplain = iplain + @m.xplain.xcore.xm1_11.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_12.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_13.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_14.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_15.msky130_fd_pr__nfet_01v8[id]
let iplain = iplain + @m.xplain.xcore.xm1_16.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_17.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_18.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_19.msky130_fd_pr__nfet_01v8[id] + @m.xplain.xcore.xm1_20.msky130_fd_pr__nfet_01v8[id]
write stability_op.raw iported iplain

sp dec 50 1e7 2e10
write stability.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc

.end
