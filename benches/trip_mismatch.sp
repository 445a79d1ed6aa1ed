output trip point of the divider and comparator on a slow ramp of vout up and down

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10

* vout from a stiff source, at rest until 0.5 us, then 36 mV above and below 4.5 V at 6 mV/us
vout vout_src 0 pwl(0 4.464 0.5u 4.464 12.5u 4.536 24.5u 4.464)
rout vout_src vout 100

* reference through the same source impedance as in the comparator benches
vref ref_src 0 {vref}
xrref ref_src ref 0 sky130_fd_pr__res_high_po_0p35 l=9.07
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* strobe
vstrobe strobe_src 0 pulse(0 {vdd} 30n 1n 1n 24n 50n)
rstrobe strobe_src strobe 100

xdiv vout fb 0 oramp_divider
xcmp fb ref strobe fire vdd 0 oramp_comparator

* clkgen latch input
cfire fire 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* gear with a tight truncation tolerance, as in the comparator offset deck, keeps fire from
* chattering near the trip
option method=gear trtol=1
save v(vout) v(fb) v(fire)
tran 2n 24.5u
linearize
let vout = v(vout)
let fb = v(fb)
let fire = v(fire)
wrdata trip.txt vout fb fire
.endc

.end
