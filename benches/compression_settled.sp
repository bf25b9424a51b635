compression settling bench: gain at one level over the first 20 periods and after 1.5 us
.include ../cells/coexist_lna.spice
.include harness.sp

* available power from 50 ohm, near P1dB at ss_hot, or as set with --at
.param level_dbm = -19
.param emf_peak = {2*sqrt(2*50*1e-3*10^(level_dbm/10))}

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver

* test bus off
Xidle test1 test0 atest bus_off

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 41 points a period, coarser than the compression bench, so only the two windows of this
* run are compared with each other
.tran 10p 1.5u 0 10p

.control
save v(out) v(emf)
run
write compression_settled.raw v(out) v(emf)
.endc
.end
