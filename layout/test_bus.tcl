# devices of test_bus
device bus_follower sky130_fd_pr__pfet_01v8_lvt w 15 l 1 nf 20 guard 0 botc 0
device bus_pullup sky130_fd_pr__pfet_01v8 w 10 l 0.35 nf 12 guard 0 botc 0
device bus_pullup_diode sky130_fd_pr__pfet_01v8 w 10 l 0.35 nf 1 guard 0 botc 0
device bus_pullup_off sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
device bus_replica_p sky130_fd_pr__pfet_01v8_lvt w 6 l 0.35 nf 4 guard 0 botc 0
device bus_replica_n sky130_fd_pr__nfet_01v8_lvt w 6 l 0.15 nf 1 guard 0 topc 0
device bus_cut sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 0
device bus_switch sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0
device bus_resistor sky130_fd_pr__res_high_po_0p35 l 14 guard 0
