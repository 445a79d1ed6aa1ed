oramp regulation at 4 uA and 2.5 MHz
.param rl=1.125meg en_at=0.2125u slow_at=100 slow0={vdd}
.include oramp_frame.inc
* start near regulation, pump nodes at their rest levels
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5 v(xdut.xpump.nbm)={(5.5 + vdd)/2}
.control
set num_threads=1
option numdgt=12
save v(vout) v(xdut.pl1) v(vdd) i(vsup) @rload[i]
tran 0.5n 22u
let pl1 = v(xdut.pl1)
let idd = -i(vsup)
let iload = @rload[i]
let vout = v(vout)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt vout pl1 idd iload vdd
.endc
.end
