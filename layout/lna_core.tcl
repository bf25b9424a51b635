# devices of lna_core
device core_m1_row sky130_fd_pr__nfet_01v8 w 4.5 l 0.3 nf 24 guard 0
device core_m2_left sky130_fd_pr__nfet_01v8 w 4.5 l 0.15 nf 17 guard 0
device core_m2_right sky130_fd_pr__nfet_01v8 w 4.5 l 0.15 nf 18 guard 0
device core_m2r_pair sky130_fd_pr__nfet_01v8 w 4.5 l 0.15 nf 2 guard 0
device core_m2_dummy sky130_fd_pr__nfet_01v8 w 4.5 l 0.15 nf 1 guard 0
device core_switch_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1
device core_switch_p sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1
device core_rload sky130_fd_pr__res_high_po_5p73 w 5.73 l 3 guard 0
device core_rgb_half sky130_fd_pr__res_high_po_0p35 w 0.35 l 15 guard 0
device core_mim sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device core_line_cap sky130_fd_pr__cap_mim_m3_1 w 16 l 30
device core_cdc sky130_fd_pr__cap_mim_m3_1 w 27 l 27
