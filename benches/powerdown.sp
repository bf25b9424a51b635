powerdown bench: power-down supply current and wake-up from EN, cycled, and after a ramp with EN low
.include ../cells/coexist_lna.spice
.include harness.sp

* supply ramp, 0 to 1 us
Vsupply source 0 pwl(0 0 1u {vdd})
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver

* EN from an SoC register, in units of VDD with 1 ns edges
* The first run powers up with EN high, then drops EN at 5, 10 and 15 us and raises it
* again 2 us later. The second run ramps the supply with EN low and raises it at 3 us.
Ven_shape shape 0 pwl(0 0 1u 1 5u 1 5.001u 0 7u 0 7.001u 1 10u 1 10.001u 0 12u 0 12.001u 1
+ 15u 1 15.001u 0 17u 0 17.001u 1)
Een drive_en 0 shape 0 {vdd}
Xenable drive_en en pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* quiet 50 ohm source
Rsource 0 a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 4020 and 1220 time points at most
.tran 5n 20.1u 0 5n

.control
save v(xdut.vddf) v(out) v(xdut.xref.kick_source) v(xdut.xref.ref_source) i(vsupply)
run

* M1's current as the drop across Rload
let drop = v(xdut.vddf) - v(out)
let share = v(xdut.xref.kick_source) / v(xdut.xref.ref_source)

* settled current of a normal power-up, which a dead reference can't reach
let settled = 0
meas tran settled avg drop from=4u to=5u
set settled = "$&settled"

* power-down supply current, the mean over the last 0.5 us of each 2 us off phase
* (the source current is negative, and each phase starts at 1 A drawn)
let pd_current_ua = 0
foreach start 6.5u 11.5u 16.5u
  let off = -1
  meas tran off avg i(vsupply) from=$start to=$start+0.5u
  if -1e6*off gt pd_current_ua
    let pd_current_ua = -1e6*off
  end
end
set pd_current_ua = "$&pd_current_ua"

* each wake-up: last exit from the 5 % band after EN rises, or 99 us when the end check fails
let wake_us = 0
let wake_peak = 0
let outside = abs(drop / settled - 1) gt 0.05
foreach start 7u 12u 17u
  let stop = $start + 3u
  let end_drop = 0
  let end_share = 1
  let peak = 99
  meas tran end_drop find drop at=$&stop
  meas tran end_share find share at=$&stop
  meas tran peak max drop from=$start to=$&stop
  let last = vecmax(outside * (time ge $start) * (time le stop) * time)
  let this_us = 99
  if (settled gt 0.1) and (abs(end_drop / settled - 1) le 0.05) and (abs(end_share) le 0.01)
    let this_us = (last - $start) * (last gt $start) * 1e6
  end
  echo "cycle from $start: wake $&this_us us, peak $&peak V"
  if this_us gt wake_us
    let wake_us = this_us
  end
  if peak gt wake_peak
    let wake_peak = peak
  end
end
set wake_us = "$&wake_us"
set wake_peak = "$&wake_peak"

* in-rush at wake-up, for the datasheet (the source current is negative)
meas tran wake_supply_a min i(vsupply) from=7u to=20u
meas tran on_supply_a avg i(vsupply) from=4u to=5u
let wake_supply_peak_ma = -wake_supply_a*1e3
let on_supply_ma = -on_supply_a*1e3
echo "wake_supply_peak_ma = $&wake_supply_peak_ma"
echo "on_supply_ma = $&on_supply_ma"

* supply ramp with EN low, EN raised at 3 us
alter @ven_shape[pwl] = [ 0 0 3u 0 3.001u 1 ]
tran 5n 6.1u 0 5n
let drop = v(xdut.vddf) - v(out)
let share = v(xdut.xref.kick_source) / v(xdut.xref.ref_source)
let off_ramp = -1
meas tran off_ramp avg i(vsupply) from=2.5u to=3u
echo "ramp with EN low: power-down current $&off_ramp A"
let late_drop = 0
let late_share = 1
let late_peak = 99
meas tran late_drop find drop at=6u
meas tran late_share find share at=6u
meas tran late_peak max drop from=3u to=6u
let outside = abs(drop / $settled - 1) gt 0.05
let last = vecmax(outside * (time ge 3u) * time)
let late_us = 99
if ($settled gt 0.1) and (abs(late_drop / $settled - 1) le 0.05) and (abs(late_share) le 0.01)
  let late_us = (last - 3u) * (last gt 3u) * 1e6
end
echo "ramp with EN low: wake $&late_us us, peak $&late_peak V"

* worst of every phase
let pd_current_ua = $pd_current_ua
if -1e6*off_ramp gt pd_current_ua
  let pd_current_ua = -1e6*off_ramp
end
let wake_us = $wake_us
if late_us gt wake_us
  let wake_us = late_us
end
let wake_peak_ratio = $wake_peak / $settled
if late_peak / $settled gt wake_peak_ratio
  let wake_peak_ratio = late_peak / $settled
end
echo "pd_current_ua = $&pd_current_ua"
echo "wake_us = $&wake_us"
echo "wake_peak_ratio = $&wake_peak_ratio"
.endc
.end
