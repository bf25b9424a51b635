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

* -40 dBm tone in windows of 12 periods, one every spacing, the first ending at first_end
* The tone is a PWL of 8 samples a period rather than a gated sine, because its corners
* are breakpoints that keep ngspice's step under 25 ps inside a window while the maximum
* step between windows is 2 ns. ngspice restarts at a tenth of the interval after each
* breakpoint, so a breakpoint costs about four time points, and 14 samples a period took
* 48 s of CPU at tt in the wake bench.
.subckt tone_windows emf spacing=50n first_end=50n
Vshape shape 0 pwl(
+ 0.000p 0 51.230p 0.707107 102.459p 1 153.689p 0.707107 204.918p 0 256.148p -0.707107 307.377p -1 358.607p -0.707107
+ 409.836p 0 461.066p 0.707107 512.295p 1 563.525p 0.707107 614.754p 0 665.984p -0.707107 717.213p -1 768.443p -0.707107
+ 819.672p 0 870.902p 0.707107 922.131p 1 973.361p 0.707107 1024.590p 0 1075.820p -0.707107 1127.049p -1 1178.279p -0.707107
+ 1229.508p 0 1280.738p 0.707107 1331.967p 1 1383.197p 0.707107 1434.426p 0 1485.656p -0.707107 1536.885p -1 1588.115p -0.707107
+ 1639.344p 0 1690.574p 0.707107 1741.803p 1 1793.033p 0.707107 1844.262p 0 1895.492p -0.707107 1946.721p -1 1997.951p -0.707107
+ 2049.180p 0 2100.410p 0.707107 2151.639p 1 2202.869p 0.707107 2254.098p 0 2305.328p -0.707107 2356.557p -1 2407.787p -0.707107
+ 2459.016p 0 2510.246p 0.707107 2561.475p 1 2612.705p 0.707107 2663.934p 0 2715.164p -0.707107 2766.393p -1 2817.623p -0.707107
+ 2868.852p 0 2920.082p 0.707107 2971.311p 1 3022.541p 0.707107 3073.770p 0 3125.000p -0.707107 3176.230p -1 3227.459p -0.707107
+ 3278.689p 0 3329.918p 0.707107 3381.148p 1 3432.377p 0.707107 3483.607p 0 3534.836p -0.707107 3586.066p -1 3637.295p -0.707107
+ 3688.525p 0 3739.754p 0.707107 3790.984p 1 3842.213p 0.707107 3893.443p 0 3944.672p -0.707107 3995.902p -1 4047.131p -0.707107
+ 4098.361p 0 4149.590p 0.707107 4200.820p 1 4252.049p 0.707107 4303.279p 0 4354.508p -0.707107 4405.738p -1 4456.967p -0.707107
+ 4508.197p 0 4559.426p 0.707107 4610.656p 1 4661.885p 0.707107 4713.115p 0 4764.344p -0.707107 4815.574p -1 4866.803p -0.707107
+ 4918.033p 0 {spacing} 0) r=0 td={first_end - 12/fc}
Etone emf 0 shape 0 {emf_peak}
.ends
