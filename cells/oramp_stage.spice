* one static cts stage: in -> out, gate drive from next
* drawn inside oramp_pump, so wire, pocket and plate parasitics come from its extraction
.subckt oramp_stage in out next plate g VSS

* transfer switch, in the pocket on in
* 2 x 3 um: a wider switch passes charge back at every plate edge before mn turns it off,
* a narrower one no longer settles the flying capacitor within the phase; with 2 pf more on
* each node at ss_cold and 40 ua drawn every cycle, 6 um gives 4.74 v, 20 um 4.46 v, 3 um 4.72 v
xms in g out in sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xms_b in g out in sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

* gate drive pair
* mn must pull the switch gate to in within the plate overlap, once out is a threshold above in
xmn g out in in sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* mp has the whole phase to raise the gate, and a weak one fights mn less
xmp g out next next sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* start-up diode, carries the first charge before next has risen
xd in in out in sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* flying capacitor, 11 units of 30 x 30 um (about 20 pf)
xc1 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 out plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends oramp_stage
