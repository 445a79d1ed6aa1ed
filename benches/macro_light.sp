oramp whole macro at 4 uA and 2.5 MHz
.param rl=1.125meg en_at=0.1125u slow_at=100 slow0={vdd}
.include oramp_frame.inc

* rest state: output and pump nodes at their regulated levels
* EN stays low until en_at, so the operating point is taken with the controller in reset and
* its flip-flops start from a known state rather than a metastable one
.ic v(vout)=4.5

* inner nets of the pump, named as in its schematic
* n2, n3 and nb are set too, because at 4 uA the pump fires only every few microseconds
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5
.ic v(xdut.xpump.nbm)={(5.5 + vdd)/2}

.control
set num_threads=1
option numdgt=12
save v(vout) v(mode) i(vsup)
* the automatic-mode deck's step
tran 0.25n 14u
let vout = v(vout)
let mode = v(mode)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata macro.txt vout mode idd
.endc
.end
