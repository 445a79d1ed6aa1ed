comparator decisions at 1 mV overdrive, delay, supply current and kickback

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10

* fb through the divider source impedance
vfb fb_src 0 {vref}
xrfb fb_src fb 0 sky130_fd_pr__res_high_po_0p35 l=882
xcfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* reference steps of 1 mV either side of fb, 10 ns after a decision
vref ref_src 0 pwl(0 {vref+0.001} 140n {vref+0.001} 141n {vref-0.001} 290n {vref-0.001} 291n {vref+0.001}
+ 390n {vref+0.001} 391n {vref-0.001})
xrref ref_src ref 0 sky130_fd_pr__res_high_po_0p35 l=9.07
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* strobe, rising 5 ns after a clk fall at 25 ns
vstrobe strobe_src 0 pulse(0 {vdd} 30n 1n 1n 24n 50n)
rstrobe strobe_src strobe 100

xdut fb ref strobe fire vdd 0 oramp_comparator

* clkgen latch input
cfire fire 0 20f

.control
set num_threads=1
save v(fb) v(fb_src) v(strobe) v(fire) v(vdd) i(vsup) i(vstrobe) v(xdut.amp_fb) v(xdut.amp_ref)
tran 20p 530n

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2

* strobe rises at 30.5 ns + 50 ns n, fire falls at the 4th and 9th and rises at the 7th
meas tran fall_first trig v(strobe) val=$&half rise=4 targ v(fire) val=$&half fall=1 td=150n
meas tran rise_first trig v(strobe) val=$&half rise=7 targ v(fire) val=$&half rise=1 td=300n
meas tran fall_second trig v(strobe) val=$&half rise=9 targ v(fire) val=$&half fall=1 td=400n
let delay_fall_ns = fall_first*1e9
if fall_second gt fall_first
  let delay_fall_ns = fall_second*1e9
end
let delay_rise_ns = rise_first*1e9

* fire 10 ns after every decision
meas tran fire_1 find v(fire) at=40.5n
meas tran fire_2 find v(fire) at=90.5n
meas tran fire_3 find v(fire) at=140.5n
meas tran fire_4 find v(fire) at=190.5n
meas tran fire_5 find v(fire) at=240.5n
meas tran fire_6 find v(fire) at=290.5n
meas tran fire_7 find v(fire) at=340.5n
meas tran fire_8 find v(fire) at=390.5n
meas tran fire_9 find v(fire) at=440.5n
let decision_errors = (fire_1 lt half) + (fire_2 lt half) + (fire_3 lt half) + (fire_4 gt half) + (fire_5 gt half)
let decision_errors = decision_errors + (fire_6 gt half) + (fire_7 lt half) + (fire_8 lt half) + (fire_9 gt half)

* preamplifier gain from the two overdrives, just before a strobe
let amp_difference = v(xdut.amp_fb) - v(xdut.amp_ref)
meas tran amp_above find amp_difference at=129.5n
meas tran amp_below find amp_difference at=179.5n
let preamp_gain = (amp_above - amp_below)/0.002

* supply current over whole cycles, and late in reset where only the preamplifier draws
meas tran idd_mean avg i(vsup) from=80.5n to=480.5n
meas tran idd_reset avg i(vsup) from=65n to=78n
let idd_ua = -idd_mean*1e6
let idd_preamp_ua = -idd_reset*1e6

* strobe charge, which the clkgen draws from its own supply on each rising edge
let strobe_drawn = (abs(i(vstrobe)) - i(vstrobe))/2
meas tran strobe_mean avg strobe_drawn from=80.5n to=480.5n
let idd_strobe_ua = strobe_mean*1e6

* kickback on fb
let fb_error = v(fb) - v(fb_src)
meas tran fb_high max fb_error from=20n to=530n
meas tran fb_low min fb_error from=20n to=530n
let fb_kick_mv = abs(fb_high)*1e3
if abs(fb_low) gt abs(fb_high)
  let fb_kick_mv = abs(fb_low)*1e3
end

print delay_rise_ns delay_fall_ns decision_errors preamp_gain idd_ua idd_preamp_ua idd_strobe_ua fb_kick_mv
.endc

.end
