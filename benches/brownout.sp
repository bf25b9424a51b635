brownout bench: M1's peak current after supply dips of several depths and lengths with EN high
.include ../cells/coexist_lna.spice
.include harness.sp

* supply settled, then a dip with 0.1 us edges from 2 us, set by the sweep below
Vsupply source dip {vdd}
Vdip dip 0 pwl(0 0 2u 0)
Xfeed source vdd supply_feed
Xenable source en pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver

* test bus off
Xidle test1 test0 atest bus_off

* quiet 50 ohm source
Rsource 0 a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* 1000 to 2400 time points a dip
.tran 5n 1u 0 5n

.control
save v(xdut.vddf) v(out) v(source)
op
let supply = v(source)
set supply = "$&supply"
let settled = v(xdut.vddf) - v(out)
set settled = "$&settled"

* each dip: worst peak of M1's current against its settled value, and the time from the
* dip's end until the current stays within 5 %, or 99 us when it never does
set worst_peak_ratio = 0
foreach depth_mv 1200 900 600 300
  foreach length_ns 500 2000 3000 5000
    let offset = $depth_mv * 1e-3 - $supply
    let fall = 2.1e-6 + $length_ns * 1e-9
    let rise = fall + 0.1e-6
    let stop = rise + 5e-6
    set rise = "$&rise"
    set stop = "$&stop"
    alter @vdip[pwl] = [ 0 0 2e-6 0 2.1e-6 $&offset $&fall $&offset $rise 0 ]
    tran 5n $stop 0 5n
    let drop = v(xdut.vddf) - v(out)
    let peak = 99
    meas tran peak max drop from=2e-6 to=$stop
    let ratio = peak / $settled
    let outside = abs(drop / $settled - 1) gt 0.05
    let last = vecmax(outside * time)
    let recover_us = 99
    if last lt $stop - 0.1e-6
      let recover_us = (last - $rise) * (last gt $rise) * 1e6
    end
    echo "dip_{$depth_mv}mv_{$length_ns}ns_peak_ratio = $&ratio"
    echo "dip_{$depth_mv}mv_{$length_ns}ns_recover_us = $&recover_us"
    if ratio gt $worst_peak_ratio
      set worst_peak_ratio = "$&ratio"
    end
  end
end
echo "worst_peak_ratio = $worst_peak_ratio"
.endc
.end
