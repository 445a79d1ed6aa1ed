oramp mean output with the supply square's edge at one place in the clock cycle
.param rl=112.5k en_at=0.2125u slow_at=100 slow0=0
.include oramp_frame.inc
* later definitions hold: a clean window, then the square from window + offset to the end,
* and the frame's second square moved past the end of the run
.param ripple=0.1 window=12u offset=0
.param t_strobe={window+offset} t_p1={3*window}
* the boost capacitor's midpoint has no dc path, so it gets its rest level here too: without
* it the operating point fails and the transient fallback drops every initial condition
.ic v(vout)=4.5 v(xdut.fb)=1.2 v(xdut.xpump.n1)={vdd} v(xdut.xpump.n2)=4.1 v(xdut.xpump.n3)=4.1 v(xdut.xpump.nb)=5.5
+ v(xdut.xpump.nbm)={2.75+vdd/2}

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
wrdata supply_sweep.txt vout pl1 supply
meas tran supply_clean avg v(supply) from=1u to=11u
meas tran supply_square avg v(supply) from=13u to=23u
meas tran supply_square_pp pp v(supply) from=13u to=23u
.endc
.end
