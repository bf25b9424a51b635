startup bench: power-up on slow and fast supply ramps and restart from a forced zero-current state
.include ../cells/coexist_lna.spice
.include harness.sp

* supply ramp, 1 us in the first run and 0.2 us in the second
.param ramp = 1u
Vsupply source 0 pwl(0 0 {ramp} {vdd})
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

* forced zero-current state
* PB is pulled to VDD through 100 ohm from 12 us to 15 us, which turns off every
* PMOS of the reference and the mirror, and is then released.
Vhold hold 0 pwl(0 0 12u 0 12.01u 1 15u 1 15.01u 0)
Shold vdd xdut.pb hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* 5200 and 800 time points at most
.tran 5n 26u 0 5n

.control
save v(xdut.vddf) v(out) v(xdut.xref.kick_source) v(xdut.xref.ref_source) i(vsupply)
run

* M1's current as the drop across Rload
let drop = v(xdut.vddf) - v(out)

* start-up leg's share of the reference current (RK is a copy of RS)
let share = v(xdut.xref.kick_source) / v(xdut.xref.ref_source)

* settled current of a normal power-up
* The settled drop is the mean over the last microsecond of an 11 us power-up, and it
* must exceed 0.1 V, which a dead reference (leakage only) can't reach.
let settled = 0
meas tran settled avg drop from=11u to=12u
set settled = "$&settled"

* state at the end of each phase
let ramp_drop = 0
let zero_drop = 0
let ramp_share = 1
let zero_share = 1
meas tran ramp_drop find drop at=12u
meas tran zero_drop find drop at=26u
meas tran ramp_share find share at=12u
meas tran zero_share find share at=26u

* last exit from the 5 % band, or 99 us for a phase that fails its end check
let ramp_us = 99
let zero_us = 99
if settled gt 0.1
  let outside = abs(drop / settled - 1) gt 0.05
  let ramp_last = vecmax(outside * (time ge 1u) * (time le 12u) * time)
  let zero_last = vecmax(outside * (time ge 15u) * (time le 26u) * time)
  if (abs(ramp_drop / settled - 1) le 0.05) and (abs(ramp_share) le 0.01)
    let ramp_us = (ramp_last - 1u) * (ramp_last gt 1u) * 1e6
  end
  if (abs(zero_drop / settled - 1) le 0.05) and (abs(zero_share) le 0.01)
    let zero_us = (zero_last - 15u) * (zero_last gt 15u) * 1e6
  end
end

* in-rush of the power-up, for the datasheet (the source current is negative)
meas tran supply_peak_a min i(vsupply) from=0 to=12u
meas tran supply_settled_a avg i(vsupply) from=11u to=12u
meas tran ramp_peak max drop from=0 to=12u
meas tran zero_peak max drop from=15u to=26u
let supply_peak_ma = -supply_peak_a*1e3
let supply_settled_ma = -supply_settled_a*1e3
let ramp_peak_ratio = ramp_peak/settled
let zero_peak_ratio = zero_peak/settled
echo "supply_peak_ma = $&supply_peak_ma"
echo "supply_settled_ma = $&supply_settled_ma"
echo "ramp_us = $&ramp_us"
echo "zero_us = $&zero_us"
set ramp_peak_ratio = "$&ramp_peak_ratio"
set zero_peak_ratio = "$&zero_peak_ratio"

* fast ramp, held to the settled current of the slow one
alterparam ramp = 0.2u
reset
tran 5n 4u 0 5n
let drop = v(xdut.vddf) - v(out)
let share = v(xdut.xref.kick_source) / v(xdut.xref.ref_source)
let fast_drop = 0
let fast_share = 1
meas tran fast_drop find drop at=4u
meas tran fast_share find share at=4u
meas tran fast_peak max drop from=0 to=4u
let fast_ramp_us = 99
if $settled gt 0.1
  let outside = abs(drop / $settled - 1) gt 0.05
  let fast_last = vecmax(outside * (time ge 0.2u) * time)
  if (abs(fast_drop / $settled - 1) le 0.05) and (abs(fast_share) le 0.01)
    let fast_ramp_us = (fast_last - 0.2u) * (fast_last gt 0.2u) * 1e6
  end
end
let fast_peak_ratio = fast_peak/$settled
echo "fast_ramp_us = $&fast_ramp_us"
echo "fast_peak_ratio = $&fast_peak_ratio"

* worst peak of the three phases
let peak_ratio = fast_peak_ratio
if $ramp_peak_ratio gt peak_ratio
  let peak_ratio = $ramp_peak_ratio
end
if $zero_peak_ratio gt peak_ratio
  let peak_ratio = $zero_peak_ratio
end
echo "ramp_peak_ratio = $ramp_peak_ratio"
echo "zero_peak_ratio = $zero_peak_ratio"
echo "peak_ratio = $&peak_ratio"
.endc
.end
