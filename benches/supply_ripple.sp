oramp mean output under supply ripple at 40 uA and 20 MHz
.param rl=112.5k en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc
* later definitions hold: the frame's ripple of 0 and its 15 us windows are replaced, and the
* times that follow from the window are given again
.param ripple=0.1 window=8u cycles={window/100n}
.param t_strobe={window + 30n} t_p1={2*window + 1.2n}
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5 v(xdut.xpump.nbm)={(5.5 + vdd)/2}

* one transient, because the co-simulator does not survive a reset: 0 to 8 us clean,
* 8 to 16 us with the edge at the strobe, 16 to 24 us with the edge at the p1 rise
.control
set num_threads=1
option numdgt=12
save v(vout) v(xdut.pl1) v(supply)
tran 0.5n 24u
let vout = v(vout)
let pl1 = v(xdut.pl1)
let supply = v(supply)
set wr_singlescale
set wr_vecnames
wrdata supply_ripple.txt vout pl1 supply
meas tran supply_clean avg v(supply) from=1u to=7u
meas tran supply_a avg v(supply) from=9u to=15u
meas tran supply_b avg v(supply) from=17u to=23u
meas tran supply_a_pp pp v(supply) from=9u to=15u
.endc
.end
