wake bench: whole circuit with a 2.44 GHz tone in windows from EN's edge to 2.2 us after it
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3
.param en_rise = 50n

* supply settled and EN low at the operating point, EN raised with a 1 ns edge
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Ven drive_en 0 pwl(0 0 {en_rise} 0 {en_rise + 1n} {vdd})
Xenable drive_en en pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* -40 dBm tone in windows of 12 periods, one every 50 ns, the first ending at EN's edge
Xtone emf tone_windows spacing=50n first_end={en_rise}
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* about 24,000 time points at every corner, 420 in each window and 85 between windows
.options reltol=1e-3
.tran 2n 2.26u 0 2n

.control
save v(out) v(emf) v(xdut.vddf) v(xdut.xref.kick_source) v(xdut.xref.ref_source)
run
rusage time tranpoints
write wake.raw v(out) v(emf) v(xdut.vddf) v(xdut.xref.kick_source) v(xdut.xref.ref_source)
.endc
.end
