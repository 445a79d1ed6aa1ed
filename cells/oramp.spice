* oramp top level
.subckt oramp VDD VSS VOUT CLK VREF EN SLOW AUTO MODE
xspeed CLK EN SLOW AUTO FIRE ALLOW MODE VDD VSS oramp_speed
xclk CLK EN FIRE ALLOW PL1 PL2 PL3 PLB STROBE VDD VSS oramp_clkgen
xcmp FB VREF STROBE FIRE VDD VSS oramp_comparator
xdiv VOUT FB VSS oramp_divider
xpump VDD VOUT PL1 PL2 PL3 PLB VSS oramp_pump
xcout VOUT VSS oramp_cout
.ends oramp
