comparator input offset from a slow ramp of fb up and down across vref

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10

* fb ramps at 5 mV/us through the divider source impedance
* the pin lags the source by about 16 mV, so the source turns 35 mV above and 37 mV below vref
* to sweep the pin over about 20 mV either side
vfb fb_src 0 pwl(0 {vref-0.020} 0.3u {vref-0.020} 11.3u {vref+0.035} 25.7u {vref-0.037})
xrfb fb_src fb 0 sky130_fd_pr__res_high_po_0p35 l=882
xcfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* reference
vref ref_src 0 {vref}
xrref ref_src ref 0 sky130_fd_pr__res_high_po_0p35 l=9.07
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* strobe
vstrobe strobe_src 0 pulse(0 {vdd} 30n 1n 1n 24n 50n)
rstrobe strobe_src strobe 100

xdut fb ref strobe fire vdd 0 oramp_comparator

* clkgen latch input
cfire fire 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* with trapezoidal steps of 2 ns, numerical error outweighs a small input while the strongarm
* regenerates and fire chatters near the trip, so gear with a tight truncation tolerance is used
* (within 0.02 mV of a 0.1 ns trapezoidal run at about a fifth of its cpu time)
option method=gear trtol=1
save v(fb) v(fire)

* the record starts after the first decision, because the latch can come out of the
* operating point half set
tran 2n 25.7u 0.1u
linearize
let fb = v(fb)
let fire = v(fire)
wrdata offset.txt fb fire
.endc

.end
