* common frame of the macro benches: supply, clock and reference through real
* source impedances, the macro, and its load; the deck sets rl, en_at, slow_at
* (slow rises then) and slow0 (slow before that), and after the include may set auto_level
* (auto from the start) or auto_at (auto rises then)

* solver and tolerance
* klu and reltol at 2e-3 take a third off the extracted macro's run time, and move the regulation
* figures by under 0.1 mV. xtrtol is left alone: with the co-simulated controller ngspice holds
* trtol at 1, and at 7 the tt ripple came out twice as large
.options klu reltol=2e-3

vsup vdd_src 0 {vdd}
rsup supply vdd 1

* a 10 mhz square of ripple peak to peak about vdd, in two windows after a clean one:
* the first puts an edge at the comparator strobe, the second at the p1 rise; each
* square is 0 to ripple, and a step of -ripple/2 over the same window centres it on vdd
.param ripple=0 window=15u cycles={window/100n}
.param t_strobe={window + 30n} t_p1={2*window + 1.2n}
vsquare_a square_a vdd_src pulse(0 {ripple} {t_strobe} 1n 1n 49n 100n {cycles})
vcentre_a centre_a square_a pulse(0 {-ripple/2} {t_strobe} 1n 1n {window - 50n} 1)
vsquare_b square_b centre_a pulse(0 {ripple} {t_p1} 1n 1n 49n 100n {cycles})
vcentre_b supply square_b pulse(0 {-ripple/2} {t_p1} 1n 1n {window - 50n} 1)
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
* ref_level lets a deck move the reference off the corner's vref
.param ref_level={vref}
vref_src ref_src 0 {ref_level}
rref ref_src vref 10k
cref vref 0 1p
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + 1n} {vdd})
ren en_src en 1k
vslow slow_src 0 pwl(0 {slow0} {slow_at} {slow0} {slow_at + 1n} {vdd})
rslow slow_src slow 1k
.param auto_level=0 auto_at=100
vauto auto_src 0 pwl(0 {auto_level} {auto_at} {auto_level} {auto_at + 1n} {vdd})
rauto auto_src auto 1k
rload vout 0 {rl}
xdut vdd 0 vout clk vref en slow auto mode oramp
.include ../cells/oramp.spice
.include speed_logic.inc

