compression bench: input P1dB at 2.44 GHz from eight levels
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 drive1 0 0
Vtest0 drive0 0 0
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver
Rtester atest hold 1meg
Vhold hold 0 0.9

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 20 periods per level, 128 points a period, the last 10 periods analysed
.tran 3.2e-12 8.197e-9 0 3.2e-12

.control
save v(out) v(emf)
set index = 0
foreach dbm -40 -32 -28 -26 -24 -22 -19 -16
  let peak = 2*sqrt(2*50*1e-3*10^($dbm/10))
  alterparam emf_peak = $&peak
  reset
  run
  write compression_{$index}.raw v(out) v(emf)
  let next = $index + 1
  set index = $&next
end
.endc
.end
