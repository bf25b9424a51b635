stability bench: two-port stability factor mu from 10 MHz to 20 GHz
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}

* test bus off
Vtest1 drive1 0 0
Vtest0 drive0 0 0
Vtester tester 0 0.9

* ported copy
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 atest coexist_lna
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Rtester atest tester 1meg
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Xlg a rfin gate_inductor
Xmixer out mixer_load
Ccouple out port2 10n
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* plain copy that sets the reference operating point
Xfeedplain source vddplain supply_feed
Xplain vddplain 0 rfinplain outplain test1plain test0plain atestplain coexist_lna
Xdrive1plain drive1 test1plain pin_driver
Xdrive0plain drive0 test0plain pin_driver
Rtesterplain atestplain tester 1meg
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
let shift = 100*(iported/iplain - 1)
let current = 1000*iplain
echo "m1_current_ma = $&current"
echo "m1_current_shift_pct = $&shift"
let biasok = abs(shift) le 1
set biasok = "$&biasok"
set shift = "$&shift"


sp dec 50 1e7 2e10
let det = S_1_1*S_2_2 - S_1_2*S_2_1
let s11conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - abs(S_1_1)^2)/(abs(S_2_2 - det*s11conj) + abs(S_1_2*S_2_1))
let mureal = real(mu)
if $biasok
  meas sp mu_min min mureal
else
  echo "no stability figure: the ports move M1's current by $shift % against the plain operating point"
end
.endc

.end
