* oramp_pump, flat as an extraction
.subckt oramp_pump VDD VOUT PL1 PL2 PL3 PLB VSS
X0 n1 PL1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 n1 PL1 sky130_fd_pr__cap_mim_m3_1 l=30
X2 n2 PL2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 PL2 n2 sky130_fd_pr__cap_mim_m3_1 l=30
+ w=30
X4 n3 PL3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 nb nbm sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 nbm PLB sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 VDD g1 n1 VDD sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
Cw0 PL1 n1 0.9p
Cw1 n1 PL1 1e-13
Cw2 n2 VSS 5e-14
Cw3 PL3 n3 0.5p
.ends oramp_pump
