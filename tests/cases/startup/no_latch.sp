* a two-stage buffer written for the start-up tests: no loop holds its output
.subckt made_up_buffer VSS VDD A Y
N0 mid A VSS VSS nmos_rvt L=2e-08 nfin=1
N1 mid A VDD VDD pmos_rvt L=2e-08 nfin=1
N2 Y mid VSS VSS nmos_rvt L=2e-08 nfin=1
N3 Y mid VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
