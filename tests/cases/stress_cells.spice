* two-level netlist for the stress netlist reader
.subckt top VDD VOUT PLATE VSS
xa VDD mid PLATE VSS leaf w=2
xb mid VOUT PLATE VSS leaf
xload VOUT VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
rbleed VOUT VSS 1meg
.ends top

.subckt leaf in out plate VSS
xs in g out in sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.6 ps=10.6 $ continued
xp g out plate plate sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdnw VSS in sky130_fd_pr__model__parasitic__diode_ps2dn area=720 perim=108
xc1 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlogic in g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
