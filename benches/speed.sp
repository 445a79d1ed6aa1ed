speed controller in d_cosim
vsup vdd_src 0 {vdd}
rsup vdd_src vddm 10
cdec vddm 0 10p
vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clks clk 50
ven ens 0 pwl(0 0 1.0125u 0 1.0135u {vdd})
ren ens en 1k
vslow slows 0 pwl(0 0 3.0125u 0 3.0135u {vdd})
rslow slows slow 1k
vauto auto 0 0
vfire fires 0 {vdd}
rfire fires fire 1k
xdut clk en slow auto fire allow mode vddm 0 oramp_speed
.include speed_logic.inc
callow allow 0 20f
cmode mode 0 20f
.control
set num_threads=1
tran 0.1n 5u
meas tran allow_fast avg v(allow) from=2u to=3u
meas tran allow_slow avg v(allow) from=3.2u to=5u
meas tran mode_slow avg v(mode) from=3.2u to=5u
meas tran allow_off avg v(allow) from=0 to=1u
.endc
.end
