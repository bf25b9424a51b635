# devices of detector
device detector_coupling sky130_fd_pr__cap_mim_m3_1 w 8.7 l 8.7
device detector_hold sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4
device detector_segment sky130_fd_pr__res_high_po_0p35 l 20 guard 0
device detector_device sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 1 guard 0 botc 0
