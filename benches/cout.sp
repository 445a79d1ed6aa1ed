oramp output capacitor charged through 1 kohm by a 100 mv step from 4.5 v
.param rsource=1k vstep=0.1 t_step=1u

* the step, with a 1 ns edge, about 0.5 us of time constant before it settles
vsource src 0 pwl(0 4.5 {t_step} 4.5 {t_step + 1n} {4.5 + vstep})
rsource src vout {rsource}

xdut vout 0 oramp_cout

.control
set num_threads=1
option numdgt=8
save v(vout) i(vsource)
tran 5n 13u 0 5n

* the charge that the source delivers over more than 20 time constants, over the step
meas tran vout_before find v(vout) at=0.9u
meas tran vout_after find v(vout) at=13u
meas tran charge integ i(vsource) from=0.9u to=13u
let cout_pf = -charge / (vout_after - vout_before) * 1e12
print cout_pf
.endc
.end
