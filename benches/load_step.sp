oramp automatic mode through load steps between 4 and 40 uA
.param rl=1.125meg en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc

.param auto_level={vdd}

* 36 uA more than the resistor's 4 uA, down at 10 us and up again at 40 us, 10 ns edges
.param down_at=10.0125u up_at=40.0125u
istep vout 0 pwl(0 36u {down_at} 36u {down_at + 10n} 0 {up_at} 0 {up_at + 10n} 36u)

* start near regulation in fast mode, pump nodes at their rest levels
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5 v(xdut.xpump.nbm)={(5.5 + vdd)/2}
.control
set num_threads=1
option numdgt=12
save v(vout) v(mode) v(xdut.pl1)
tran 0.5n 60u
let vout = v(vout)
let mode = v(mode)
let pl1 = v(xdut.pl1)
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout mode pl1
.endc
.end
