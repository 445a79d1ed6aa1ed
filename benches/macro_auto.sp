oramp whole macro in automatic mode at 40 uA and 20 MHz
.param rl=112.5k en_at=0.1125u slow_at=100 slow0=0
.include oramp_frame.inc

.param auto_level={vdd}

* start at the regulated output
* EN stays low until en_at, so the operating point is taken with the controller in reset and
* its flip-flops start from a known state rather than a metastable one
.ic v(vout)=4.5

* inner net of the pump, named as in its schematic
* the boost capacitor's midpoint has no dc path, so its charge is set here: half way between nb and plb;
* the other pump nodes are left free, as they reached their rest levels within 0.5 us of enable in the
* tt run with five blocks extracted and the controller as kit cells
.ic v(xdut.xpump.nbm)={(5.5 + vdd)/2}

.control
set num_threads=1
option numdgt=12
save v(vout) v(mode) i(vsup)
* a 0.25 ns step: at 0.5 ns the flat macro's mean at tt moved by up to 36 mV between two small
* wiring changes, and the first 0.4 us went without a firing
tran 0.25n 8u
let vout = v(vout)
let mode = v(mode)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata macro.txt vout mode idd
.endc
.end
