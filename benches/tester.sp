tester bench: the detector read through a 150 pF tester line, after codes 01 and 11
.include ../cells/coexist_lna.spice
.include harness.sp

* -40 dBm available from 50 ohm
.param emf_peak = {2*sqrt(2*50*1e-7)}

* The tone's step is left to the truncation error, with trtol at 20 rather than 7, so that
* the run stays near 10,000 time points.
.options trtol=20

* tester procedure
* code 01 from 0.1 us with the 0.9 V hold closed 20 ns after its edge and opened 5 ns before
* the next, code 11 for 0.2 us, then code 10. The replica's current is read over the last
* 20 ns of the hold, and ATEST with the tone off after detector_wait and again tone_wait
* after the tone starts.
.param line = 150p
.param code_01 = 0.1u
.param code_11 = 0.7u
.param code_10 = 0.9u
.param detector_wait = 2u
.param tone_wait = 0.2u
.param tone_start = {code_10 + detector_wait}
.param stop = {tone_start + tone_wait}
.csparam code_11 = {code_11}
.csparam tone_start = {tone_start}
.csparam stop = {stop}
.csparam emf_peak = {emf_peak}

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 drive1 0 pwl(0 0 {code_11} 0 {code_11 + 1n} {vdd})
Vtest0 drive0 0 pwl(0 0 {code_01} 0 {code_01 + 1n} {vdd} {code_10} {vdd} {code_10 + 1n} 0)
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver

* tester line, 0.9 V hold and voltmeter
Vhold hold 0 0.9
Stester atest hold hold_control 0 tester_switch
Vhold_control hold_control 0 pwl(0 0 {code_01 + 20n} 0 {code_01 + 21n} 1 {code_11 - 5n} 1 {code_11 - 4n} 0)
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Rmeter atest 0 10meg
Cline atest 0 {line}

Vrf emf 0 dc 0 ac 2 sin(0 {emf_peak} {fc} {tone_start})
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
save v(out) v(atest) v(xdut.det) v(xdut.xdetector.gate) i(vdetforce) i(vhold)

* coupling to the gate and true gain
ac lin 1 2.44e9 2.44e9
let coupling = mag(v(xdut.xdetector.gate)/v(out))
let gain_true_db = db(v(out))
set coupling = "$&coupling"
set gain_true_db = "$&gain_true_db"
print coupling gain_true_db

* tester sequence
tran 2n $&stop 0 2n
rusage time tranpoints
let hold_from = code_11 - 25n
let hold_to = code_11 - 5n
let quiet_from = tone_start - 20n
let tone_from = stop - 20/2.44e9
let gate_bias = -1
let det_start = -1
let atest_quiet = -1
let atest_tone = -1
let det_quiet = -1
let det_tone = -1
let hold_current = 0
meas tran hold_current avg i(vhold) from=$&hold_from to=$&hold_to
let replica_ua = -1e6*hold_current
meas tran gate_bias find v(xdut.xdetector.gate) at=0
meas tran det_start find v(xdut.det) at=0
meas tran atest_quiet avg v(atest) from=$&quiet_from to=$&tone_start
meas tran det_quiet avg v(xdut.det) from=$&quiet_from to=$&tone_start
meas tran atest_tone avg v(atest) from=$&tone_from to=$&stop
meas tran det_tone avg v(xdut.det) from=$&tone_from to=$&stop
let atest_shift_mv = (atest_tone - atest_quiet)*1e3
let det_shift_mv = (det_tone - det_quiet)*1e3
let available_peak = emf_peak/2
let readings = (atest_quiet gt 0)*(atest_tone gt 0)*(det_start gt 0)
print replica_ua atest_quiet atest_tone atest_shift_mv det_shift_mv
set available_peak = "$&available_peak"
set readings = "$&readings"

* Law as in the detector bench, with DET held at its quiet level plus the shift read at ATEST
let det_level = det_start + atest_shift_mv*1e-3
set det_level = "$&det_level"
let gate_low = gate_bias - 30m
let gate_high = gate_bias + 30m
set gate_low = "$&gate_low"
set gate_high = "$&gate_high"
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
let gain_error_db = 99
if $readings
  let gain_error_db = gain_estimate_db - $gain_true_db
end
print gate_peak gain_estimate_db
echo "gain_error_db = $&gain_error_db"
.endc
.end
