# devices of bias_ref
device ref_pair_row sky130_fd_pr__nfet_01v8 w 3 l 0.6 nf 13 guard 0 botc 0
device ref_mirror_row sky130_fd_pr__pfet_01v8 w 10 l 1 nf 11 guard 0 botc 0
device ref_pullup sky130_fd_pr__pfet_01v8 w 0.42 l 8 nf 1 guard 0 botc 0
device ref_off_pb sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
device ref_off sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
device ref_sense sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 0 botc 0
device ref_kick sky130_fd_pr__nfet_01v8 w 1 l 0.3 nf 1 guard 0 botc 0
device ref_rs sky130_fd_pr__res_high_po_0p69 l 10.2 guard 0
device ref_rk sky130_fd_pr__res_high_po_0p69 l 10.2 guard 0
device ref_cap sky130_fd_pr__cap_mim_m3_1 w 30 l 30
