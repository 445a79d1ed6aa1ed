* output device and gate boost for the last switch
* drawn inside oramp_pump, so wire, pocket and plate parasitics come from its extraction
.subckt oramp_pump_out n3 vout nb nbm plateb VSS

* output diode, pocket on n3 so that its body never sits above n3 (no well pumping out of cout)
* w=40 keeps the drop near vt + 0.2 v at 200 ua of firing current, ss_cold
xmd n3 n3 vout n3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmd_b n3 n3 vout n3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmd_c n3 n3 vout n3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmd_d n3 n3 vout n3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* nb charger, same pocket; it only tops up 1 pf each firing
xmb n3 n3 nb n3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* boost capacitor, about 1 pf; it only drives the gate of the last switch
* two 30 um units in series (the generator's largest): the pair carries up to 4.7 v regulated and
* 7.3 v with the loop open, and a mim is rated to 5.0 v
xcb_top nb nbm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb_bottom nbm plateb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends oramp_pump_out
