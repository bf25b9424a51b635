supply bench: rejection of supply ripple at the output
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 dc {vdd} ac 1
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

.ac dec 40 1e8 2.5e9

.control
op
let drop = v(vdd) - v(out)
echo "ir_drop_v = $&drop"

run
let rejection = -db(v(out)/v(source))
meas ac rejection_min_db min rejection

* The output ripple is the rail ripple less Rload times the core's current ripple,
* so the second term collects the paths through VBG, VB2 and the substrate.
let rail = -db(v(xdut.vddf)/v(vdd))
let bias = -db((v(out)-v(xdut.vddf))/v(source))
meas ac rejection_100mhz_db find rejection at=1e8
meas ac rail_100mhz_db find rail at=1e8
meas ac bias_100mhz_db find bias at=1e8
.endc

.end
