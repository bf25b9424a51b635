stability bench: two-port stability factor mu from 10 MHz to 20 GHz in both gains
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}

* LOW_GAIN of both copies, low for the first sweep and high for the second
Vgain drive_gain 0 0

* ported copy
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xgain drive_gain low_gain pin_driver
Xenable source en pin_driver
Xidle test1 test0 atest bus_off
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Xlg a rfin gate_inductor
Xmixer out mixer_load
Ccouple out port2 10n
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* plain copy that sets the reference operating point
Xfeedplain source vddplain supply_feed
Xplain vddplain 0 rfinplain outplain test1plain test0plain enplain atestplain low_gainplain coexist_lna
Xgainplain drive_gain low_gainplain pin_driver
Xenableplain source enplain pin_driver
Xidleplain test1plain test0plain atestplain bus_off
Rsourceplain 0 aplain 50
Xlgplain aplain rfinplain gate_inductor
Xmixerplain outplain mixer_load

.control
* M1's current with the ports in place against the plain copy, as the drops across the
* two copies' Rload, so that Rload cancels and no device name is needed
op
let drop_ported = v(xdut.vddf) - v(out)
let drop_plain = v(xplain.vddf) - v(outplain)
let supply = v(source)
set supply = "$&supply"
write stability_op.raw drop_ported drop_plain

sp dec 100 1e7 2e10
write stability.raw S_1_1 S_1_2 S_2_1 S_2_2

alter vgain dc = $supply
sp dec 100 1e7 2e10
write stability_low.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc

.end
