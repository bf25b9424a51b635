* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.include cells.spice
.subckt coexist_lna VDD VSS RFIN OUT TEST1 TEST0 ATEST
Xfilter VDD VDDF VSS rail_filter
Xref VDD PB VSS bias_ref
Xmirror VDD PB VBG VB2 VBD VSS bias_mirror
Xcore RFIN VBG VB2 VDDF OUT REP VSS lna_core
Xdetector OUT VBD DET VDD VSS detector
Xbus REP DET ATEST EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS test_bus
Xdecoder TEST0 TEST1 EN_REP EN_REP_B EN_DET EN_DET_B VDD VSS test_decoder
.ends
.param fc = 2.44e9
.param lg = 19n
.param rgate = 3.0
.subckt gate_inductor a rfin
Lg a loss {lg}
Rloss loss gate {2*3.141592654*fc*lg/8}
Rgate gate rfin {rgate}
.ends
.subckt mixer_load out
Ccouple out gate 2p
Rbias gate bias 100k
Vbias bias 0 0.6
XMa 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMb 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends
.subckt supply_feed source vdd
Rfeed source feed 1
Lfeed feed vdd 1n
.ends
.subckt pin_driver source pin
Rdrive source pin 1k
.ends
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Vtest1 test1 0 0
Vtest0 test0 0 0
Xdut vdd 0 rfin out test1 test0 atest coexist_lna
Rtester atest 0 1meg
Vrf emf 0 dc 0 ac 2
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load
.ac lin 21 2.4e9 2.4835e9
.control
run
let gain = db(v(out))
let zin = v(a)/(-i(vrf))
let s11 = db(abs((zin-50)/(zin+50)))
meas ac gain_min_db min gain
meas ac s11_max_db max s11
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
