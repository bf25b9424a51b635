lowgain ac bench: gain step and input match in low gain over the band
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xenable source en pin_driver

* LOW_GAIN high for the first sweep, low for the second
Vgain drive_gain 0 {vdd}
Xgain drive_gain low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* 2 V of EMF is 1 V available, so v(out) reads as gain
Vrf emf 0 dc 0 ac 2
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

.ac lin 35 2.4e9 2.4835e9

.control
run
let gain = db(v(out))
let zin = v(a)/(-i(vrf))
let s11 = db((zin-50)/(zin+50))
meas ac low_gain_min_db min gain
meas ac s11_max_db max s11
set low_plot = $curplot

alter vgain dc = 0
run
let step = db(v(out)) - {$low_plot}.gain
meas ac step_min_db min step
meas ac step_max_db max step
.endc

.end
