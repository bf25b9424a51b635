modes bench: whole circuit with a 2.44 GHz tone through power-down, wake-up, both gains and power-down again
.include ../cells/coexist_lna.spice
.include harness.sp

.param emf_peak = 6.325e-3

* EN low at the operating point and raised at 0.1 us, LOW_GAIN raised 1.5 us later, past the
* slowest gain-ready wake-up, and EN dropped 0.5 us after that, once the step has settled
Vsupply source 0 {vdd}
Xfeed source vdd supply_feed
Ven drive_en 0 pwl(0 0 100n 0 101n {vdd} 2.1u {vdd} 2.101u 0)
Xenable drive_en en pin_driver
Vgain drive_gain 0 pwl(0 0 1.6u 0 1.601u {vdd})
Xgain drive_gain low_gain pin_driver
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna

* test bus off
Xidle test1 test0 atest bus_off

* -40 dBm tone in the wake bench's windows of 12 periods, one every 100 ns, so that a window
* ends at each edge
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
+ 4918.033p 0 100n 0) r=0 td={100n - 12/fc}
Etone emf 0 shape 0 {emf_peak}
Rsource emf a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

* about 12,500 time points
.options reltol=1e-3
.tran 2n 2.31u 0 2n

.control
save v(out) v(emf) v(en) i(vsupply)
run
rusage time tranpoints
write modes.raw v(out) v(emf) v(en) i(vsupply)
.endc
.end
