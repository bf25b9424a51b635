# devices of bias_mirror
device mirror_finger sky130_fd_pr__pfet_01v8 w 10 l 1 nf 1 guard 0 botc 0
device detector_source sky130_fd_pr__pfet_01v8 w 2.5 l 1 nf 1 guard 0 botc 0
device sense_source sky130_fd_pr__pfet_01v8 w 1 l 1 nf 1 guard 0 botc 0
device replica_row sky130_fd_pr__nfet_01v8 w 4.5 l 0.3 nf 9 guard 0 botc 0
device cascode_row sky130_fd_pr__nfet_01v8 w 4.5 l 0.15 nf 9 guard 0 botc 0
device diode_row sky130_fd_pr__nfet_01v8 w 2.25 l 0.15 nf 9 guard 0 botc 0
device cascode_diode sky130_fd_pr__nfet_01v8 w 2.25 l 0.15 nf 1 guard 0 botc 0
device boost sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 guard 0 botc 0
device inverter_pullup sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
device inverter_pulldown sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 botc 0
device detector_diode sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0 botc 0
device clamp sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0
device cascode_resistor sky130_fd_pr__res_high_po_0p69 l 38 guard 0
device cascode_filter sky130_fd_pr__res_high_po_0p69 l 38.6 guard 0
device gate_filter sky130_fd_pr__res_high_po_0p69 l 5.6 guard 0
device sense_resistor sky130_fd_pr__res_high_po_0p35 l 35 guard 0
device replica_gate_cap sky130_fd_pr__cap_mim_m3_1 w 22.63 l 22.63
device gate_line_cap sky130_fd_pr__cap_mim_m3_1 w 27.58 l 27.58
device cascode_line_cap sky130_fd_pr__cap_mim_m3_1 w 27 l 27
device decoupling_cap sky130_fd_pr__cap_mim_m3_1 w 22 l 22
