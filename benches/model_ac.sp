model block run: step ratio of each pump node, one flying unit and the output capacitance

* supplies and plates at their rest levels; each pump copy takes the ac drive on one plate
vsup vdd 0 {vdd}
vout vout 0 4.5
vlow low 0 0
vhigh high 0 {vdd}
vp1 p1 0 dc 0 ac 1
vp2 p2 0 dc {vdd} ac 1
vp3 p3 0 dc 0 ac 1
vpb pb 0 dc {vdd} ac 1
x1 vdd vout p1 high low high 0 oramp_pump
x2 vdd vout low p2 low high 0 oramp_pump
x3 vdd vout low high p3 high 0 oramp_pump
xb vdd vout low high low pb 0 oramp_pump

* one flying unit as drawn
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output capacitor with the divider's capacitors
vcout cout 0 dc 4.5 ac 1
xcout cout 0 oramp_cout
xdiv cout tap 0 oramp_divider

.control
set num_threads=1
option numdgt=8
* the boost capacitor's midpoint has no dc path, so the operating point needs a shunt there
option rshunt=1e15

* at 1 GHz a flying capacitor holds its node to the plate far more firmly than a switch
ac lin 1 1g 1g
let ratio1 = vm(x1.n1)
let ratio2 = vm(x2.n2)
let ratio3 = vm(x3.n3)
let ratio_boost = vm(xb.nb)
print ratio1 ratio2 ratio3 ratio_boost

ac lin 1 1meg 1meg
let unit_f = mag(i(vunit)) / (2 * pi * 1meg)
let cout_f = mag(i(vcout)) / (2 * pi * 1meg)
print unit_f cout_f
.endc
.end
