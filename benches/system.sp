system bench: whole circuit from the supply ramp, 2.44 GHz tone, every TEST code
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* supply ramp, then TEST = 00 until 2.2 us after the ramp, past the 2 us start-up limit,
* then 01 for 0.12 us, 10 for 0.2 us and 11 for 0.12 us. Code 10 gets longer because DET
* recovers from sharing its charge with the ATEST pin over about 0.15 us.
Vsupply source 0 pwl(0 0 0.2u {vdd})
Xfeed source vdd supply_feed
Vtest1 drive1 0 pwl(0 0 2.52u 0 2.521u {vdd})
Vtest0 drive0 0 pwl(0 0 2.4u 0 2.401u {vdd} 2.52u {vdd} 2.521u 0 2.72u 0 2.721u {vdd})
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 en atest coexist_lna
Xenable source en pin_driver

* tester: a 0.9 V hold through 100 ohm, opened in code 10 to leave a 10 Mohm voltmeter
Vhold hold 0 0.9
Stester atest hold hold_control 0 tester_switch
Vhold_control hold_control 0 pwl(0 1 2.52u 1 2.521u 0 2.72u 0 2.721u 1)
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Rmeter atest 0 10meg
Cpin atest 0 0.5p

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 13.7 points a period, so the transient reads about 0.1 dB under the AC gain;
* the default reltol keeps the step at that bound and the run inside its CPU budget
.options reltol=1e-3
.tran 30p 2.84u 0 30p

.control
save v(out) v(emf) v(atest) v(xdut.det) v(test1) v(test0) i(vhold)
run
write system.raw v(out) v(emf) v(atest) v(xdut.det) v(test1) v(test0) i(vhold)
.endc
.end
