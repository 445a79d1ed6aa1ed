oramp automatic mode at 40 uA
.param rl=112.5k en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc

.param auto_level={vdd}

* start near regulation in fast mode, pump nodes at their rest levels
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5 v(xdut.xpump.nbm)={(5.5 + vdd)/2}
.control
set num_threads=1
option numdgt=12
save v(vout) v(mode) v(xdut.pl1)
tran 0.5n 16u
let vout = v(vout)
let mode = v(mode)
let pl1 = v(xdut.pl1)
set wr_singlescale
set wr_vecnames
wrdata auto.txt vout mode pl1
.endc
.end
