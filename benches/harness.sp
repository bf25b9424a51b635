* common bench harness

.param fc = 2.44e9

* gate inductor that centres the extracted core's input on the band
* The extracted core shows about 236 fF at RFIN, and a sweep of Lg put the best S11 at
* every corner within 17.6 to 18.0 nH.
.param lg = 18n

* M1's gate resistance, which the kit's cards leave out (rgatemod = 0) and the
* capacitance-only extraction does not see, at the corner's poly sheet and contact
* resistances: 20 fingers of 15 squares contacted at both ends, then at each of the four
* bar ends the heads (0.37 squares a finger), 58 licon and 40 mcon cuts, and 0.6 ohm of
* feed from Cdc
.param rgate = {15*sw_rp1/12/20 + (0.37*sw_rp1/10 + sw_rcp1/58 + sw_rcl1/40)/4 + 0.6}

* off-core gate inductor with Q = 8 at fc, then M1's gate resistance
.subckt gate_inductor a rfin
Lg a loss {lg}
Rloss loss gate {2*3.141592654*fc*lg/8}
Rgate gate rfin {rgate}
.ends

* mixer pair gates, AC-coupled and biased at 0.6 V from their own supply
.subckt mixer_load out
Ccouple out gate 2p
Rbias gate bias 100k
Vbias bias 0 0.6
XMa 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMb 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* supply source impedance
.subckt supply_feed source vdd
Rfeed source feed 1
Lfeed feed vdd 1n
.ends

* logic input through a real driver impedance
.subckt pin_driver source pin
Rdrive source pin 1k
.ends

* TEST at 00, ATEST on a 10 Mohm voltmeter
.subckt bus_off test1 test0 atest
Vlow low 0 0
Xdrive1 low test1 pin_driver
Xdrive0 low test0 pin_driver
Rmeter atest 0 10meg
.ends
