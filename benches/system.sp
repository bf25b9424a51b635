system bench: whole circuit from the supply ramp, 2.44 GHz tone, every TEST code
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* supply ramp, then TEST = 00 until 2.2 us after the ramp, past the 2 us start-up limit,
* then 01 and 11 for 0.12 us each and 10 for 0.4 us, entered from the clamped code 11.
* The tester deck reads the same codes through a 150 pF line with the datasheet's waits.
Vsupply source 0 pwl(0 0 0.2u {vdd})
Xfeed source vdd supply_feed
Vtest1 drive1 0 pwl(0 0 2.52u 0 2.521u {vdd})
Vtest0 drive0 0 pwl(0 0 2.4u 0 2.401u {vdd} 2.64u {vdd} 2.641u 0)
Xdrive1 drive1 test1 pin_driver
Xdrive0 drive0 test0 pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver

* tester: ATEST held at 0 V through 100 ohm while VDD comes up, then a 10 Mohm voltmeter,
* and a 0.9 V hold in code 01 that closes 20 ns after its edge and opens 5 ns before the next
Vhold hold 0 pwl(0 0 2.41u 0 2.411u 0.9)
Stester atest hold hold_control 0 tester_switch
Vhold_control hold_control 0 pwl(0 1 0.3u 1 0.301u 0 2.42u 0 2.421u 1 2.515u 1 2.516u 0)
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Rmeter atest 0 10meg
Ctester atest 0 2p

Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 13.7 points a period, so the transient reads about 0.1 dB under the AC gain
* 101,400 time points at most, which took 340 s of CPU at tt, over the 60 s budget (note
* on the whole-circuit bench's CPU time)
.options reltol=1e-3
.tran 30p 3.04u 0 30p

.control
save v(out) v(xdut.vddf) v(emf) v(atest) v(xdut.det) v(test1) v(test0) i(vhold)
run
write system.raw v(out) v(xdut.vddf) v(emf) v(atest) v(xdut.det) v(test1) v(test0) i(vhold)
.endc
.end
