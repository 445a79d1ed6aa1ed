* stand-in for oramp_frame.inc in the regulation decks' own tests: the output held at 2.5 vdd by a
* controlled source, the supply loaded by 18 kohm, p1 following the clock and every saved inner
* node tied down, so that a deck's control lines run in a second on a circuit of known currents
.param vdd=1.8 vref=1.2
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rload vout 0 {rl}
xdut vdd 0 vout clk stub

.subckt stub VDD VSS VOUT CLK
evout VOUT VSS VDD VSS 2.5
rsupply VDD VSS 18k
rpl1 CLK pl1 1
rpl2 pl2 VSS 1k
rpl3 pl3 VSS 1k
rplb plb VSS 1k
rfb fb VSS 1k
xpump VSS pump
.ends stub

.subckt pump VSS
rn1 n1 VSS 1k
rn2 n2 VSS 1k
rn3 n3 VSS 1k
rnb nb VSS 1k
rnbm nbm VSS 1k
rg1 g1 VSS 1k
rg2 g2 VSS 1k
rg3 g3 VSS 1k
.ends pump
