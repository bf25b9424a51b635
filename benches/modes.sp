modes bench: whole circuit with a 2.44 GHz tone through power-down, wake-up and power-down again
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* EN low at the operating point, raised at 30 ns and dropped again 1 us later, twice the
* slowest wake-up of the powerdown bench
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Ven drive_en 0 pwl(0 0 30n 0 31n {vdd} 1.03u {vdd} 1.031u 0)
Xenable drive_en en pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 13.7 points a period, as in the system bench
* 40,000 time points at most
.options reltol=1e-3
.tran 30p 1.2u 0 30p

.control
save v(out) v(emf) v(en) i(vsupply)
run
write modes.raw v(out) v(emf) v(en) i(vsupply)
.endc
.end
