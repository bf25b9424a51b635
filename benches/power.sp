power bench: supply power with the test bus off
.include ../cells/coexist_lna.spice
.include harness.sp

* supply ramp, 0 to 1 us
Vsupply source 0 pwl(0 0 1u {vdd})
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* quiet 50 ohm source
Rsource 0 a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* The supply is ramped rather than started from an operating point, so the
* reference comes up through its start-up leg as it does at power-on.
.tran 5n 10u 0 5n

.control
save v(source) i(vsupply)
run
let power = -v(source) * i(vsupply)
let total_w = 0
meas tran total_w avg power from=8u to=10u
let total_mw = total_w * 1e3
echo "total_mw = $&total_mw"
.endc
.end
