oramp regulation at 40 uA and 20 MHz, with the pump's terminal voltages
.param rl=112.5k en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc

* start near regulation, pump nodes at their rest levels
* nbm, between the two boost mims, has no dc path, and without its own initial value the operating
* point is singular and ngspice drops the other initial values. nbm starts where an uncharged pair
* of equal mims puts it, halfway between nb and plb.
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5
+ v(xdut.xpump.nbm)={(5.5 + vdd)/2}

.control
set num_threads=1
option numdgt=12
save v(vdd) v(vout) i(vsup) @rload[i] v(xdut.fb) v(xdut.pl1) v(xdut.pl2) v(xdut.pl3) v(xdut.plb)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.nb) v(xdut.xpump.nbm)
+ v(xdut.xpump.g1) v(xdut.xpump.g2) v(xdut.xpump.g3)
tran 0.5n 15u
let vdd = v(vdd)
let vout = v(vout)
let idd = -i(vsup)
let iload = @rload[i]
let fb = v(xdut.fb)
let pl1 = v(xdut.pl1)
let pl2 = v(xdut.pl2)
let pl3 = v(xdut.pl3)
let plb = v(xdut.plb)
let n1 = v(xdut.xpump.n1)
let n2 = v(xdut.xpump.n2)
let n3 = v(xdut.xpump.n3)
let nb = v(xdut.xpump.nb)
let nbm = v(xdut.xpump.nbm)
let g1 = v(xdut.xpump.g1)
let g2 = v(xdut.xpump.g2)
let g3 = v(xdut.xpump.g3)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt vout pl1 idd iload vdd
wrdata stress.txt vdd vout fb pl1 pl2 pl3 plb n1 n2 n3 nb nbm g1 g2 g3
.endc
.end
