model block run: divider tap and the noise of divider and preamplifier at the comparator input

* supply, output held at 4.5 V, reference as the noise input
vsup vdd 0 {vdd}
vout vout 0 4.5
xdiv vout fb 0 oramp_divider
vref_src vref 0 dc {vref} ac 1

* strongarm held in reset, so that only the preamplifier's outputs move; the output noise
* integrated over the preamplifier's band and divided by its gain is the noise at the input
vstrobe strobe 0 0
xcmp fb vref strobe fire vdd 0 oramp_comparator
cfire fire 0 20f

.control
set num_threads=1
option numdgt=8
* klu gives wrong noise, so the sparse solver is chosen
option sparse
op
let tap_ratio = v(fb) / 4.5
let divider_ohm = 4.5 / abs(i(vout))
print tap_ratio divider_ohm

* gain from the input to the preamplifier's outputs, to refer the output noise back
ac lin 1 1k 1k
let preamp_gain = mag(v(xcmp.amp_fb) - v(xcmp.amp_ref))
print preamp_gain

noise v(xcmp.amp_fb, xcmp.amp_ref) vref_src dec 20 1 10g 1
setplot noise2
print inoise_total onoise_total
print all
.endc
.end
