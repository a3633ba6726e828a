[[corner]]
name = "ss_100C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 100
cells = ["sky130_fd_sc_hd__dfxtp_1"]

[[corner]]
name = "typ_1p20V_25C"
kit = "ihp-sg13g2"
process = "tt"
vdd = 1.20
temp = 25
