detector bench: detector law, coupling, and the gain read from its DC shift at ATEST at -40 dBm
.include ../cells/coexist_lna.spice
.include harness.sp

* -40 dBm available from 50 ohm
.param emf_peak = {2*sqrt(2*50*1e-7)}

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 drive1 0 {vdd}
Vtest0 drive0 0 0
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver

* voltmeter on ATEST
Rmeter atest 0 10meg

Vrf emf 0 dc 0 ac 2 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* Sources that take over the detector's gate and DET for the law sweep. Their
* resistors are switched from 1e15 to 1m with alter, so the other runs see none of it.
Vgateforce gateforce 0 0
Rgateforce gateforce xdut.xdetector.gate 1e15
Vdetforce detforce 0 0
Rdetforce detforce xdut.det 1e15

.control
save v(out) v(emf) v(atest) v(xdut.det) v(xdut.xdetector.gate) i(vdetforce)

* coupling to the gate and true gain
ac lin 1 2.44e9 2.44e9
let coupling = mag(v(xdut.xdetector.gate)/v(out))
let gain_true_db = db(v(out))
set coupling = "$&coupling"
set gain_true_db = "$&gain_true_db"
print coupling gain_true_db

* tone, read at ATEST through the test bus's buffer
tran 10p 200n 0 10p
meas tran gate_bias find v(xdut.xdetector.gate) at=0
meas tran det_start find v(xdut.det) at=0
meas tran det_settled avg v(xdut.det) from=180n to=200n
let atest_start = -1
let atest_early = -1
let atest_settled = -1
meas tran atest_start find v(atest) at=0
meas tran atest_early avg v(atest) from=140n to=160n
meas tran atest_settled avg v(atest) from=180n to=200n
meas tran emf_rms rms v(emf) from=0 to=200n
let det_shift_mv = (det_settled - det_start)*1e3
let atest_shift_mv = (atest_settled - atest_start)*1e3
let atest_drift_uv = (atest_settled - atest_early)*1e6
let available_peak = emf_rms*sqrt(2)/2
set available_peak = "$&available_peak"
let det_level = det_start + atest_shift_mv*1e-3
set det_level = "$&det_level"
let gate_low = gate_bias - 30m
let gate_high = gate_bias + 30m
set gate_low = "$&gate_low"
set gate_high = "$&gate_high"
print det_shift_mv atest_shift_mv atest_drift_uv

* Law: current into DET from the detector less what DET's loads draw, gate stepped by
* 15 mV with DET held at its quiet level plus the shift that ATEST read. The gate peak is
* the amplitude whose cycle average of this law is zero, taken from its Taylor terms up to
* the fourth.
alter vdetforce dc = $det_level
alter rdetforce = 1m
alter rgateforce = 1m
dc vgateforce $gate_low $gate_high 15m
let law = i(vdetforce)
let law_0 = law[2]
let law_2 = (-law[4] + 16*law[3] - 30*law[2] + 16*law[1] - law[0])/(12*15m*15m)
let law_4 = (law[4] - 4*law[3] + 6*law[2] - 4*law[1] + law[0])/(15m*15m*15m*15m)
let gate_peak = sqrt(-2*law_0/(law_2/4 + sqrt(law_2*law_2/16 - law_4*law_0/16)))
let gain_estimate_db = db(gate_peak/$coupling/$available_peak)
let gain_error_db = gain_estimate_db - $gain_true_db
print gate_peak gain_estimate_db
echo "gain_error_db = $&gain_error_db"
.endc
.end
