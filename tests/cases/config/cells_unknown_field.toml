[[cell]]
kit = "sky130"
name = "sky130_fd_sc_hd__dfxtp_1"
library = "sky130_fd_sc_hd"
