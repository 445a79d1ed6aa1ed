pump gate drive and open-circuit output
.param gap=0.3n rl=100meg
.param plate_gap={gap}
.include pump_frame.inc
* the boost capacitor's midpoint has no dc path, so its charge is set here, near the rest level of nb and plb
.ic v(xdut.nbm)={vdd}

.control
set num_threads=1
save v(vddp) v(vout) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.nb) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(pl1) v(pl2)
tran 0.1n 6u 0 0.5n
meas tran vout_open avg v(vout) from=5.9u to=6u
* switch k conducts while its out node is low: plate of out low (pl2 low for k=2, pl1 low for k=1,3)
* rest phase sampled at 5.995u (p1 low, p2 high), fire phase at 5.97u
let vgs1_on = v(xdut.g1) - v(xdut.n1)
let vgs2_on = v(xdut.g2) - v(xdut.n2)
let vgs3_on = v(xdut.g3) - v(xdut.n3)
let vgs1_off = v(xdut.g1) - v(vddp)
let vgs2_off = v(xdut.g2) - v(xdut.n1)
let vgs3_off = v(xdut.g3) - v(xdut.n2)
meas tran gate1_on find vgs1_on at=5.995u
meas tran gate3_on find vgs3_on at=5.995u
meas tran gate2_on find vgs2_on at=5.97u
meas tran gate1_off find vgs1_off at=5.97u
meas tran gate3_off find vgs3_off at=5.97u
meas tran gate2_off find vgs2_off at=5.995u
meas tran n1_lo find v(xdut.n1) at=5.995u
meas tran n1_hi find v(xdut.n1) at=5.97u
meas tran n2_lo find v(xdut.n2) at=5.97u
meas tran n2_hi find v(xdut.n2) at=5.995u
meas tran n3_lo find v(xdut.n3) at=5.995u
meas tran n3_hi find v(xdut.n3) at=5.97u
meas tran nb_hi find v(xdut.nb) at=5.995u
.endc
.end
