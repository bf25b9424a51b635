gain_settling bench: whole circuit with a 2.44 GHz tone in windows after each LOW_GAIN edge
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3
.param edge = 50n

* supply settled and EN high at the operating point
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Xenable source en pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna

* LOW_GAIN from an SoC register with a 1 ns edge, raised in the first run and dropped in the second
Vgain_shape gain_shape 0 pwl(0 0 {edge} 0 {edge + 1n} 1)
Egain drive_gain 0 gain_shape 0 {vdd}
Xgain drive_gain low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* -40 dBm tone in windows of 12 periods, one every 100 ns, the first ending at the edge
Xtone emf tone_windows spacing=100n first_end={edge}
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* about 12,000 time points in each run
.options reltol=1e-3
.tran 2n 2.26u 0 2n

.control
save v(out) v(emf) v(xdut.vddf) v(xdut.xref.kick_source) v(xdut.xref.ref_source) v(xdut.vb2) v(xdut.xmirror.sense)
run
rusage time tranpoints
write settle_down.raw v(out) v(emf) v(xdut.vddf) v(xdut.xref.kick_source) v(xdut.xref.ref_source) v(xdut.vb2) v(xdut.xmirror.sense)

alter @vgain_shape[pwl] = [ 0 1 50n 1 51n 0 ]
tran 2n 2.26u 0 2n
rusage time tranpoints
write settle_up.raw v(out) v(emf) v(xdut.vddf) v(xdut.xref.kick_source) v(xdut.xref.ref_source) v(xdut.vb2) v(xdut.xmirror.sense)
.endc
.end
