* no boost node
.subckt oramp_pump n1 n2 n3 VSS
C0 n1 VSS 40f
C1 n2 VSS 20f
C2 n3 VSS 1f
.ends
