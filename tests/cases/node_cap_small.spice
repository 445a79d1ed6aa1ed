* hand-written extracted pump with round parasitics
.subckt oramp_pump VDD VOUT PL1 PL2 PL3 PLB VSS
X0 n1 PL1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 n1 g1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
C0 n1 VSS 40f
C1 n1 PL1 0.74p
C2 PL1 n1 100e-15
C3 n1 n2 12f
C4 n2 VSS 20f
C5 n2 PL2 300f
C6 n3 VSS 1.5e-13
C7 n3 nb 30f
C8 nb VSS
+ 10f
C9 nbm nb 50f
C10 n3 PL3 0.2p
C11 VDD n1 7F
C12 g1 VSS 9f
C13 g1 n1 3f
C14 g2 VSS 31f
C15 g3 n2 2f
.ends oramp_pump
