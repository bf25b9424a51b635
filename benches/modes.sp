modes bench: whole circuit with a 2.44 GHz tone through power-down, wake-up, both gains and power-down again
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* EN low at the operating point, raised at 30 ns, LOW_GAIN raised 1 us later, twice the
* slowest wake-up of the powerdown bench, and EN dropped 0.25 us after that
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Ven drive_en 0 pwl(0 0 30n 0 31n {vdd} 1.28u {vdd} 1.281u 0)
Xenable drive_en en pin_driver
Vgain drive_gain 0 pwl(0 0 1.03u 0 1.031u {vdd})
Xgain drive_gain low_gain pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna

* test bus off
Xidle test1 test0 atest bus_off

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 13.7 points a period, as in the system bench
* 48,300 time points at most
.options reltol=1e-3
.tran 30p 1.45u 0 30p

.control
save v(out) v(emf) v(en) i(vsupply)
run
write modes.raw v(out) v(emf) v(en) i(vsupply)
.endc
.end
