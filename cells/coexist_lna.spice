.include lna_core.spice
.include bias_ref.spice
.include bias_mirror.spice
.include rail_filter.spice
.include detector.spice
.include test_bus.spice

* routed decoder, written by flow/run.sh
.include ../build/flow/test_decoder.spice

.subckt coexist_lna VDD VSS RFIN OUT TEST1 TEST0 EN ATEST LOW_GAIN

Xfilter VDD VDDF VSS rail_filter
Xref VDD PB ON ON_B VSS bias_ref
Xmirror VDD PB VBG VB2 VBD ON ON_B VSS bias_mirror
Xcore RFIN VBG VB2 VDDF OUT REP LOW LOW_B VSS lna_core
Xdetector OUT VBD DET VDD VSS detector
Xbus REP DET ATEST EN_REP EN_REP_B EN_DET EN_CLAMP VDD VSS test_bus
Xdecoder TEST0 TEST1 EN LOW_GAIN ON ON_B EN_REP EN_REP_B EN_DET EN_CLAMP LOW LOW_B VDD VSS test_decoder

.ends
