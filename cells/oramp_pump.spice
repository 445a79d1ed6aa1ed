* three cts stages and the output stage
.subckt oramp_pump VDD VOUT PL1 PL2 PL3 PLB VSS
x1 VDD n1 n2 PL1 g1 VSS oramp_stage
x2 n1 n2 n3 PL2 g2 VSS oramp_stage
x3 n2 n3 nb PL3 g3 VSS oramp_stage
xo n3 VOUT nb nbm PLB VSS oramp_pump_out
.ends oramp_pump
