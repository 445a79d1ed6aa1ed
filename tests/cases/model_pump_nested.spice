* oramp_pump as a schematic, stages as subcircuits
.subckt stage in out plate VSS
xc1 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second unit
xd in in out in sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends stage
.subckt oramp_pump VDD VOUT PL1 PL2 PL3 PLB VSS
x1 VDD n1 PL1 VSS stage
x2 n1 n2 PL2 VSS stage
x3 n2 n3 PL3 VSS stage
xcb_top nb nbm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb_bottom nbm PLB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends oramp_pump
