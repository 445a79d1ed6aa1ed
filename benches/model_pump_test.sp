model block run: the pump fired every cycle by the clock generator at 40 uA

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* clock, enable and a firing request held high, so the clock generator fires every cycle
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 1k
rfire en_src fire 1k
rallow en_src allow 1k

xclk clk en fire allow pl1 pl2 pl3 plb strobe vdd 0 oramp_clkgen
cstrobe strobe 0 100f $ comparator clock input
xdut vdd vout pl1 pl2 pl3 plb 0 oramp_pump

* the bench capacitor of pump_loaded, so that the output settles within the run
cload vout 0 100p
rload vout 0 112.5k

* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb
.ic v(vout)=4.6 v(xdut.n1)={vdd} v(xdut.n2)=4.1 v(xdut.n3)=4.1 v(xdut.nb)=5.5 v(xdut.nbm)={(5.5 + vdd)/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout) v(pl1)

tran 0.1n 8u 0 0.5n
let vout = v(vout)
let pl1 = v(pl1)
wrdata pump_test.txt vout pl1
.endc
.end
