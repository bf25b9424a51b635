stress bench: M1's current with the drawn diffusion lengths of the reference, the replica and M1's row, against none
.include ../build/layout/stress.spice

Vsupply vdd 0 {vdd}

* Two copies of the bias path, one with the drawn sa and sb and one with none. Each
* reference is the beta multiplier's pair and PMOS mirror rows with RS, and feeds the mirror's
* replica and cascode diode through current-controlled sources: six and three PMOS units
* against the two of the PB diode, so 1.5 and 0.75 times the reference's supply current,
* which counts both of its branches. The mirror's own PMOS fingers are not in the stress
* netlist and are taken as exact copies. M1's drains are held by a plain cascode at VB2.
* The start-up sense's copies (TRACK, SENSE, SENSE_SOURCE) sit at VSS and carry nothing.
Vreference vdd reference_vdd 0
Xreference ngate pb ref_source reference_vdd 0 stress_bias_ref on=1
XRS ref_source 0 0 sky130_fd_pr__res_high_po w=0.69 l=10.2
Freplica vdd gate Vreference 1.5
Fcascode vdd diode Vreference 0.75
XRC source 0 0 sky130_fd_pr__res_high_po w=0.69 l=38
Xmirror diode source replica_drain gate 0 0 0 diode 0 stress_bias_mirror on=1
Xcore drain1 drain1r gate gate 0 stress_lna_core on=1
XM2 top diode drain1 0 sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1
XM2R topr diode drain1r 0 sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1
Vm1 vdd top 0
Vm1r vdd topr 0

Vreference_plain vdd reference_vdd_plain 0
Xreference_plain ngate_plain pb_plain ref_source_plain reference_vdd_plain 0 stress_bias_ref on=0
XRS_plain ref_source_plain 0 0 sky130_fd_pr__res_high_po w=0.69 l=10.2
Freplica_plain vdd gate_plain Vreference_plain 1.5
Fcascode_plain vdd diode_plain Vreference_plain 0.75
XRC_plain source_plain 0 0 sky130_fd_pr__res_high_po w=0.69 l=38
Xmirror_plain diode_plain source_plain replica_drain_plain gate_plain 0 0 0 diode_plain 0 stress_bias_mirror on=0
Xcore_plain drain1_plain drain1r_plain gate_plain gate_plain 0 stress_lna_core on=0
XM2_plain top_plain diode_plain drain1_plain 0 sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=1
XM2R_plain topr_plain diode_plain drain1r_plain 0 sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1
Vm1_plain vdd top_plain 0
Vm1r_plain vdd topr_plain 0

* both references away from their zero-current state
.nodeset v(ngate)=0.6 v(pb)=1 v(ngate_plain)=0.6 v(pb_plain)=1

.control
let reference_shift_pct = 100
let m1_current_shift_pct = 100
let replica_ratio_shift_pct = 100
op

* a reference under 1 uA has not started, and its shifts stay at their failing start
let reference_ua = i(vreference)*1e6
let reference_plain_ua = i(vreference_plain)*1e6
if (reference_ua gt 1) and (reference_plain_ua gt 1)
  let reference_shift_pct = 100*(i(vreference)/i(vreference_plain) - 1)
  let m1_current_shift_pct = 100*(i(vm1)/i(vm1_plain) - 1)
  let replica_ratio_shift_pct = 100*((i(vm1r)/i(vm1))/(i(vm1r_plain)/i(vm1_plain)) - 1)
end
let m1_ma = i(vm1)*1e3
let m1_plain_ma = i(vm1_plain)*1e3
let gate_shift_mv = (v(gate) - v(gate_plain))*1e3
echo "reference_ua = $&reference_ua"
echo "reference_plain_ua = $&reference_plain_ua"
echo "reference_shift_pct = $&reference_shift_pct"
echo "m1_ma = $&m1_ma"
echo "m1_plain_ma = $&m1_plain_ma"
echo "gate_shift_mv = $&gate_shift_mv"
echo "replica_ratio_shift_pct = $&replica_ratio_shift_pct"
echo "m1_current_shift_pct = $&m1_current_shift_pct"
.endc
.end
