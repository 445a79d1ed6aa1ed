oramp start-up from enable, fast at 40 uA, then automatic mode at 4 uA
.param rl=1.125meg en_at=1.0125u slow_at=100 slow0=0
.include oramp_frame.inc
* after the frame, whose own definition it replaces
.param auto_at=21.0125u

* the 40 uA phase: 125 kohm beside the frame's load, dropped at the step to automatic mode by a 5 v switch
rfast vout fast_bot 125k
vgate gate_src 0 pwl(0 5 21.0125u 5 21.0135u 0)
xsw fast_bot gate_src 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* the boost capacitor's midpoint has no dc path, so its charge is set here, near the rest level of nb and plb
.ic v(xdut.xpump.nbm)={vdd}

.control
set num_threads=1
option numdgt=12
save v(vout) v(xdut.pl1) v(en) v(mode)
tran 0.5n 46u
let pl1 = v(xdut.pl1)
let en = v(en)
let vout = v(vout)
let mode = v(mode)
set wr_singlescale
set wr_vecnames
wrdata enable.txt vout pl1 en mode
.endc
.end
