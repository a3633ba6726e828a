# One sky130 cell
[[cell]]
kit = "sky130"
name = "sky130_fd_sc_hd__dfxtp_1"
