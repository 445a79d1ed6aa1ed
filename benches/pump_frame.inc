* pump alone: plates from bench sources through 30 ohm, as the clock generator drives them;
* the deck sets plate_gap (> 0 overlaps the plates high, < 0 leaves both low) and rl
.param per=50n
.param ta=6n tb=30n
.param p1up={ta + max(0, -plate_gap)} p1dn={tb + max(0, plate_gap)} p2dn={ta + max(0, plate_gap)} p2up={tb + max(0, -plate_gap)}
vsup vdd_src 0 {vdd}
rsup vdd_src vddp 1
vp1 p1s 0 pulse(0 {vdd} {p1up - 0.5n} 1n 1n {p1dn - p1up - 1n} {per})
vp2 p2s 0 pulse({vdd} 0 {p2dn - 0.5n} 1n 1n {p2up - p2dn - 1n} {per})
rp1 p1s pl1 30
rp2 p2s pl2 30
rp3 p1s pl3 30
rpb p2s plb 100
xdut vddp vout pl1 pl2 pl3 plb 0 oramp_pump
cload vout 0 20p
rload vout 0 {rl}
