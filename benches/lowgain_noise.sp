lowgain noise bench: noise figure at 2.44 GHz in low gain against a source at 290 K
.include ../cells/coexist_lna.spice
.include harness.sp

Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xenable source en pin_driver

* LOW_GAIN high
Xgain source low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* Lg's loss resistor stays at the corner temperature, as the board would.
Vrf emf 0 dc 0 ac 1
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 50 ohm pad that proves the source temperature
Vpad pademf 0 dc 0 ac 1
Rpadsource pademf pad 50
Rpadload pad 0 50

.control
* Move the source resistors to 290 K with dtemp. The instance temp parameter is
* offset by the nominal temperature in ngspice 45, and the pad below catches that.
let offset = 16.85 - $temp
alter rsource dtemp = $&offset
alter rpadsource dtemp = $&offset
alter rpadload dtemp = $&offset

noise v(pad) vpad lin 1 2.44e9 2.44e9
let pad_nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "pad_nf_db = $&pad_nf_db"
let padok = abs(pad_nf_db - 3.0103) le 0.02
set padok = "$&padok"
set padnf = "$&pad_nf_db"

noise v(out) vrf lin 1 2.44e9 2.44e9
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
if $padok
  echo "nf_db = $&nf"
else
  echo "no noise figure: the 50 ohm pad reads $padnf dB instead of 3.0103 dB, so the source is not at 290 K"
end
.endc

.end
