modes bench: whole circuit with a 2.44 GHz tone through power-down, wake-up, both gains and power-down again
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* EN low at the operating point and raised at 0.1 us, LOW_GAIN raised 1.5 us later, past the
* slowest gain-ready wake-up, and EN dropped 0.5 us after that, once the step has settled
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Ven drive_en 0 pwl(0 0 100n 0 101n {vdd} 2.1u {vdd} 2.101u 0)
Xenable drive_en en pin_driver
Vgain drive_gain 0 pwl(0 0 1.6u 0 1.601u {vdd})
Xgain drive_gain low_gain pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna

* test bus off
Xidle test1 test0 atest bus_off

* -40 dBm tone in windows of 12 periods, one every 100 ns, so that a window ends at each edge
Xtone emf tone_windows spacing=100n first_end=100n
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* about 12,500 time points
.options reltol=1e-3
.tran 2n 2.31u 0 2n

.control
save v(out) v(emf) v(en) i(vsupply)
run
rusage time tranpoints
write modes.raw v(out) v(emf) v(en) i(vsupply)
.endc
.end
