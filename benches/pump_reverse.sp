pump charge returned through each switch per firing
.param gap=0.3n rl=112.5k
.param plate_gap={gap}
.include pump_frame.inc
* the boost capacitor's midpoint has no dc path, so its charge is set here, near the rest level of nb and plb
.ic v(xdut.nbm)={vdd}

.control
set num_threads=1
save v(vout) v(vddp) v(xdut.n1) v(xdut.n2) v(xdut.n3)
+ @m.xdut.x1.xms.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.x1.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.x2.xms.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.x2.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.x3.xms.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.x3.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.05n 4u 0 0.2n
let i1 = @m.xdut.x1.xms.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.x1.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]
let i2 = @m.xdut.x2.xms.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.x2.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]
let i3 = @m.xdut.x3.xms.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.x3.xms_b.msky130_fd_pr__nfet_g5v0d10v5[id]

* the model reports drain current as a magnitude, so the direction comes from the
* terminals: the channel carries current backwards while out stands above in
let back1 = i1 * (v(xdut.n1) gt v(vddp))
let back2 = i2 * (v(xdut.n2) gt v(xdut.n1))
let back3 = i3 * (v(xdut.n3) gt v(xdut.n2))
let fwd3 = i3 * (v(xdut.n3) le v(xdut.n2))
meas tran q1 integ back1 from=3.5u to=4u
meas tran q2 integ back2 from=3.5u to=4u
meas tran q3 integ back3 from=3.5u to=4u
meas tran q3f integ fwd3 from=3.5u to=4u
meas tran vout_loaded avg v(vout) from=3.5u to=4u
let back1_pc = q1 / 10 * 1e12
let back2_pc = q2 / 10 * 1e12
let back3_pc = q3 / 10 * 1e12
let forward3_pc = q3f / 10 * 1e12
print back1_pc back2_pc back3_pc forward3_pc
.endc
.end
