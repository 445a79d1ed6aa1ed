* devices and no parasitics
.subckt oramp_pump n1 PL1 VSS
X0 n1 PL1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
