* oramp top level
.subckt oramp VDD VSS VOUT CLK VREF EN SLOW AUTO MODE
xspeed CLK EN SLOW AUTO FIRE ALLOW MODE VDD VSS oramp_speed
xclk CLK EN FIRE ALLOW PL1 PL2 PL3 PLB STROBE VDD VSS oramp_clkgen
xcmp FB VREF STROBE FIRE VDD VSS oramp_comparator
xdiv VOUT FB VSS oramp_divider
xpump VDD VOUT PL1 PL2 PL3 PLB VSS oramp_pump
xcout VOUT VSS oramp_cout
* antenna diodes on the input nets, one on each gate's metal3 island in the layout; 1 um2 lets a
* gate carry a ratio of 2600 under the kit's rules (400 plus 2200 per um2), against 1144 at worst
xantenna_en_clock VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xantenna_en_speed VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xantenna_slow VSS SLOW sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xantenna_auto VSS AUTO sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xantenna_allow VSS ALLOW sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xantenna_fire VSS FIRE sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends oramp
