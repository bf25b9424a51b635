testbus bench: replica current at ATEST and the gain step of selecting it
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 drive1 0 0
Vtest0 drive0 0 {vdd}
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver

* coexist_lna's leaf cells wired here, so that lna_core is a top-level instance whose
* VDDF pin current (M1's drain current) .probe can read, drawn or not
Xfilter vdd vddf 0 rail_filter
Xref vdd pb on on_b 0 bias_ref
Xmirror vdd pb vbg vb2 vbd on on_b 0 bias_mirror
Xcore rfin vbg vb2 vddf out rep low low_b 0 lna_core
Xdetector out vbd det vdd 0 detector
Xbus rep det atest en_rep en_rep_b en_det en_clamp vdd 0 test_bus
Xdecoder test0 test1 en low_gain on on_b en_rep en_rep_b en_det en_clamp low low_b vdd 0 test_decoder
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver
.probe i(Xcore,4)

* tester holds ATEST in code 01 and lets go of it with the bus off
Vatest tester 0 0.9
Rtester tester atest 1m

Vrf emf 0 dc 0 ac 2
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

.control
save v(out) v(atest) i(vatest) xcore:vddf#branch

* replica selected
op
let m1_current = xcore:vddf#branch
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
alter rtester = 1e12
op
let atest_off_v = v(atest)
print atest_off_v
ac lin 1 2.44e9 2.44e9
let gain_step_db = $gain_on - db(v(out))
echo "gain_step_db = $&gain_step_db"
.endc
.end
