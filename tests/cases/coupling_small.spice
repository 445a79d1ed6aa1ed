* hand-written flat extraction with round couplings onto FB and VREF
.subckt oramp VOUT VREF FB PL1 PL2 PL3 PLB STROBE FIRE CLK ALLOW VDD VSS
X0 FB VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 VSS FB sky130_fd_pr__cap_mim_m3_2 l=10 w=10
X3 x1_amp FB x1_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
R0 x1_tail VSS 10
C0 FB VSS 787.8f
C1 FB PL1 1f
C2 PL1 FB 0.5f
C3 STROBE FB 0.2f
C4 fb PL3
+ 7.5e-16
C5 VREF VSS 997.75f
C6 VREF CLK 2f
C7 PLB VREF 0.25f
C8 PL1 PL2 5f
C9 FIRE VSS 3f
C10 VOUT VSS 12p
.ends oramp
