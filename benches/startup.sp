startup bench: power-up on slow and fast supply ramps, restart from a forced zero-current state and supply dips
.include ../cells/coexist_lna.spice
.include harness.sp

* supply ramp, 1 us in the first run and 0.2 us in the second
* The first run then dips the supply with EN high, which follows it through its driver:
* to 1.2 V at 27 us, to 0.9 V at 32 us and to 0.6 V at 38 us, each with 0.1 us edges.
.param ramp = 1u
Vsupply source 0 pwl(0 0 {ramp} {vdd} 27u {vdd} 27.1u 1.2 29.1u 1.2 29.2u {vdd}
+ 32u {vdd} 32.1u 0.9 34.1u 0.9 34.2u {vdd} 38u {vdd} 38.1u 0.6 41.1u 0.6 41.2u {vdd})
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

* 9000 and 800 time points at most
.tran 5n 45u 0 5n

.control
save v(xdut.vddf) v(out) v(xdut.xref.kick_source) v(xdut.xref.ref_source) i(vsupply) v(xdut.xmirror.sense)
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

* SENSE at the end of the settled window, which a working sense holds at SENSE_SOURCE, below REPLICA_DRAIN
let sense_settled_v = 9
meas tran sense_settled_v find v(xdut.xmirror.sense) at=12u
echo "sense_settled_v = $&sense_settled_v"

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
let ramp_peak = 9
let zero_peak = 9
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

* supply dips, each from its start until the next dip or the end of the run
let high_dip_peak = 9
let mid_dip_peak = 9
let low_dip_peak = 9
meas tran high_dip_peak max drop from=27u to=32u
meas tran mid_dip_peak max drop from=32u to=38u
meas tran low_dip_peak max drop from=38u to=45u
let high_dip_peak_ratio = high_dip_peak/settled
let mid_dip_peak_ratio = mid_dip_peak/settled
let low_dip_peak_ratio = low_dip_peak/settled
set high_dip_peak_ratio = "$&high_dip_peak_ratio"
set mid_dip_peak_ratio = "$&mid_dip_peak_ratio"
set low_dip_peak_ratio = "$&low_dip_peak_ratio"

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
let fast_peak = 9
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

* worst peak of every phase
* Each phase's peak starts at a 9 V drop, so a phase that was not measured fails here.
let peak_ratio = 0
foreach phase_ratio $&fast_peak_ratio $ramp_peak_ratio $zero_peak_ratio $high_dip_peak_ratio $mid_dip_peak_ratio $low_dip_peak_ratio
  if $phase_ratio gt peak_ratio
    let peak_ratio = $phase_ratio
  end
end
echo "ramp_peak_ratio = $ramp_peak_ratio"
echo "zero_peak_ratio = $zero_peak_ratio"
echo "high_dip_peak_ratio = $high_dip_peak_ratio"
echo "mid_dip_peak_ratio = $mid_dip_peak_ratio"
echo "low_dip_peak_ratio = $low_dip_peak_ratio"
echo "peak_ratio = $&peak_ratio"
.endc
.end
