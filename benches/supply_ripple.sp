oramp mean output under supply ripple at 40 uA and 20 MHz
.param rl=112.5k en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc
* overrides the frame's ripple of 0, since the later definition holds
.param ripple=0.1
* nbm has no dc path, so without its own initial value the operating point is singular and ngspice
* drops the other initial values. nbm starts halfway between nb and plb, as an uncharged pair of
* equal mims puts it
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5
+ v(xdut.xpump.xo.nbm)={(5.5 + vdd)/2}

* one transient, because the co-simulator does not survive a reset: 0 to 15 us clean,
* 15 to 30 us with the edge at the strobe, 30 to 45 us with the edge at the p1 rise
.control
set num_threads=1
option numdgt=12
save v(vout) v(xdut.pl1) v(supply)
tran 0.5n 45u
let vout = v(vout)
let pl1 = v(xdut.pl1)
let supply = v(supply)
set wr_singlescale
set wr_vecnames
wrdata supply_ripple.txt vout pl1 supply
meas tran supply_clean avg v(supply) from=1u to=14u
meas tran supply_a avg v(supply) from=16u to=29u
meas tran supply_b avg v(supply) from=31u to=44u
meas tran supply_a_pp pp v(supply) from=16u to=29u
.endc
.end
