stress bench: M1's current with the drawn diffusion lengths of the replica and M1's row, against none
.include ../build/layout/stress.spice

Vsupply vdd 0 {vdd}

* Two copies of the bias path, one with the drawn sa and sb and one with none. Each is fed
* the mirror's replica and cascode-diode currents at tt, since the shift is a ratio that
* the current barely moves, and M1's drains are held by a plain cascode at VB2.
Ireplica vdd gate 42.5u
Icascode vdd diode 21.25u
XRC source 0 0 sky130_fd_pr__res_high_po w=0.69 l=38
Xmirror diode source replica_drain gate diode 0 stress_bias_mirror on=1
Xcore drain1 drain1r gate gate 0 stress_lna_core on=1
XM2 top diode drain1 0 sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1
XM2R topr diode drain1r 0 sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1
Vm1 vdd top 0
Vm1r vdd topr 0

Ireplica_plain vdd gate_plain 42.5u
Icascode_plain vdd diode_plain 21.25u
XRC_plain source_plain 0 0 sky130_fd_pr__res_high_po w=0.69 l=38
Xmirror_plain diode_plain source_plain replica_drain_plain gate_plain diode_plain 0 stress_bias_mirror on=0
Xcore_plain drain1_plain drain1r_plain gate_plain gate_plain 0 stress_lna_core on=0
XM2_plain top_plain diode_plain drain1_plain 0 sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1
XM2R_plain topr_plain diode_plain drain1r_plain 0 sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1
Vm1_plain vdd top_plain 0
Vm1r_plain vdd topr_plain 0

.control
op
let m1_ma = i(vm1)*1e3
let m1_plain_ma = i(vm1_plain)*1e3
let m1_current_shift_pct = 100*(i(vm1)/i(vm1_plain) - 1)
let replica_ratio_shift_pct = 100*((i(vm1r)/i(vm1))/(i(vm1r_plain)/i(vm1_plain)) - 1)
let gate_shift_mv = (v(gate) - v(gate_plain))*1e3
echo "m1_ma = $&m1_ma"
echo "m1_plain_ma = $&m1_plain_ma"
echo "gate_shift_mv = $&gate_shift_mv"
echo "replica_ratio_shift_pct = $&replica_ratio_shift_pct"
echo "m1_current_shift_pct = $&m1_current_shift_pct"
.endc
.end
