testbus bench: replica current at ATEST and the gain step of selecting it
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 drive1 0 0
Vtest0 drive0 0 {vdd}
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 atest coexist_lna

* tester holds ATEST
Vatest atest 0 0.9

Vrf emf 0 dc 0 ac 2
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

.control
save v(out) i(vatest)

* replica selected
op
let m1_current = @m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_2.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_3.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_4.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_5.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_6.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_7.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_8.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_9.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_10.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_11.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_12.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_13.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_14.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_15.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_16.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_17.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_18.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_19.msky130_fd_pr__nfet_01v8[id]
let m1_current = m1_current + @m.xdut.xcore.xm1_20.msky130_fd_pr__nfet_01v8[id]
let atest_current = -i(vatest)
let replica_error_pct = 100*(atest_current - m1_current/10)/(m1_current/10)
let m1_current_ma = m1_current*1e3
let atest_current_ua = atest_current*1e6
print m1_current_ma atest_current_ua
echo "replica_error_pct = $&replica_error_pct"

ac lin 1 2.44e9 2.44e9
let gain_on = db(v(out))
set gain_on = "$&gain_on"

* bus off
alter vtest0 dc = 0
op
let atest_off_current_na = -i(vatest)*1e9
print atest_off_current_na
ac lin 1 2.44e9 2.44e9
let gain_step_db = $gain_on - db(v(out))
echo "gain_step_db = $&gain_step_db"
.endc
.end
