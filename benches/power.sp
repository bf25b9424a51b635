power bench: supply power with the test bus off, and the supply current in both gains
.include ../cells/coexist_lna.spice
.include harness.sp

* supply ramp, 0 to 1 us
Vsupply source 0 pwl(0 0 1u {vdd})
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xenable source en pin_driver

* LOW_GAIN from an SoC register, raised at 10 us with a 1 ns edge
Vgain drive_gain 0 pwl(0 0 10u 0 10.001u {vdd})
Xgain drive_gain low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* quiet 50 ohm source
Rsource 0 a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* The supply is ramped rather than started from an operating point, so the
* reference comes up through its start-up leg as it does at power-on.
* 2800 time points at most
.tran 5n 14u 0 5n

.control
save v(source) i(vsupply)
run

* each average starts at 1 A drawn, which fails its row
let power = -v(source) * i(vsupply)
let total_w = 1
meas tran total_w avg power from=8u to=10u
let total_mw = total_w * 1e3
echo "total_mw = $&total_mw"

* supply current in normal and low gain, 2 us after the step
let normal_a = -1
let low_a = 1
meas tran normal_a avg i(vsupply) from=8u to=10u
meas tran low_a avg i(vsupply) from=12u to=14u
let supply_normal_ma = -normal_a * 1e3
let supply_low_ma = -low_a * 1e3
let low_gain_current_pct = 100 * (low_a / normal_a - 1)
echo "supply_normal_ma = $&supply_normal_ma"
echo "supply_low_ma = $&supply_low_ma"
echo "low_gain_current_pct = $&low_gain_current_pct"
.endc
.end
