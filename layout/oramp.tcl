source layout/draw.tcl
file mkdir build/layout
cd build/layout
snap internal

# a via of any size: magic cuts the area into an array, the metals are given their enclosure
array set enclosure {via1 0.09 via2 0.09 via3 0.1 via4 0.32}
proc cuts {kind x1 y1 x2 y2} {
    set margin $::enclosure($kind)
    foreach layer $::ends($kind) {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $kind $x1 $y1 $x2 $y2
}
set ends(via4) {m4 m5}

proc label_net {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# the drawn cells and the routed controller
foreach cell {oramp_pump oramp_cout oramp_clkgen oramp_comparator oramp_divider} {
    load $cell
}
# the routed controller is kept as the flow wrote it: read-only cells are written back verbatim,
# with their implant gap fills, where magic would regrow the implants from the devices
gds readonly true
gds read oramp_speed.gds
gds readonly false
cellname create oramp
load oramp

# pump and output capacitor side by side on the substrate bus; clock generator against the
# pump's plate pins, controller beside it
set pump_x 4.0
set pump_y 4.0
set cout_x 256.0
set clkgen_x 30.0
set clkgen_y 233.0
set speed_x 150.0
set speed_y 233.0
place oramp_pump $pump_x $pump_y
place oramp_cout $cout_x $pump_y
place oramp_clkgen $clkgen_x $clkgen_y
place oramp_speed $speed_x $speed_y

# comparator and divider on the far side of the capacitor, the divider mirrored so that FB
# leaves it next to the comparator's FB input
set comparator_x 697.0
set comparator_y 240.0
set divider_x 756.0
set divider_y 292.0
place oramp_comparator $comparator_x $comparator_y
place oramp_divider $divider_x $divider_y h

set width 766.5
set height 421.5

# plates: PL1 drops straight to its pin, the others jog to theirs on metal4
set plate_top [expr {$pump_y + 215.18}]
rect m3 44.635 [expr {$plate_top - 0.2}] 46.635 [expr {$clkgen_y + 0.2}]
foreach {net pin_x track_y pump_at} {PL2 64.985 229.0 99.0 PL3 91.935 225.5 174.0 PLB 106.115 222.0 226.71} {
    set top_y [expr {$track_y + 2.0}]
    rect m3 $pin_x $track_y [expr {$pin_x + 2.0}] [expr {$clkgen_y + 0.2}]
    cuts via3 [expr {$pin_x + 0.3}] [expr {$track_y + 0.3}] [expr {$pin_x + 1.7}] [expr {$top_y - 0.3}]
    rect m4 $pin_x $track_y [expr {$pump_at + 2.0}] $top_y
    rect m3 $pump_at [expr {$plate_top - 0.2}] [expr {$pump_at + 2.0}] $top_y
    cuts via3 [expr {$pump_at + 0.3}] [expr {$track_y + 0.3}] [expr {$pump_at + 1.7}] [expr {$top_y - 0.3}]
    label_net $net m4 [expr {$pump_at + 1.0}] [expr {$track_y + 1.0}]
}
label_net PL1 m3 45.635 [expr {$plate_top + 5.0}]

# the boost capacitor's midpoint, on the metal4 strip between its two units, so that a bench
# can set its charge in a patched copy too, where only nets labelled here keep their names
rect m4 [expr {$pump_x + 238.4}] [expr {$pump_y + 57.4}] [expr {$pump_x + 239.5}] [expr {$pump_y + 58.6}]
label_net xpump_nbm m4 [expr {$pump_x + 238.96}] [expr {$pump_y + 57.98}]

# output: the pump's strap to the capacitor's metal4 bus, and the pin below
rect m2 [expr {$pump_x + 242.0}] 26.05 251.0 26.51
cuts via2 250.3 26.14 250.58 26.42
rect m3 249.6 25.9 252.2 30.0
cuts via3 250.0 27.6 251.8 29.6
rect m4 247.0 0 258.0 40.0

# substrate bus on metal1 and metal3, which the capacitor's metal3 sheet and both tap rings join
set bus_end 740.0
rect m1 0.5 0 $bus_end 3.5
rect m3 0.5 0 $bus_end 3.5
rect m1 [expr {$pump_x + 0.5}] 3.0 [expr {$pump_x + 242.0}] [expr {$pump_y + 0.6}]
rect m1 [expr {$cout_x + 0.5}] 3.0 [expr {$cout_x + 384.4}] [expr {$pump_y + 0.6}]
rect m3 [expr {$cout_x + 0.5}] 3.0 [expr {$cout_x + 384.4}] [expr {$pump_y + 0.6}]
for {set x 10.0} {$x < 720.0} {set x [expr {$x + 40.0}]} {
    cuts via1 $x 1.0 [expr {$x + 1.5}] 2.5
    cuts via2 [expr {$x + 2.5}] 1.0 [expr {$x + 4.0}] 2.5
}

# clock generator and controller ground, down to the pump's tap ring
rect m1 29.0 [expr {$plate_top - 0.5}] 31.0 [expr {$clkgen_y + 1.6}]
rect m1 29.0 [expr {$clkgen_y + 1.0}] [expr {$clkgen_x + 1.2}] [expr {$clkgen_y + 1.6}]
set speed_vss [expr {$speed_y + 23.68}]
rect m5 110.0 $speed_vss [expr {$speed_x + 11.0}] [expr {$speed_vss + 1.6}]
rect m5 110.0 [expr {$speed_vss - 0.4}] 114.0 [expr {$speed_vss + 2.0}]
cuts via4 110.8 [expr {$speed_vss + 0.1}] 113.2 [expr {$speed_vss + 1.5}]
cuts via3 110.8 [expr {$speed_vss - 2.5}] 111.6 [expr {$speed_vss - 1.7}]
rect m4 110.4 [expr {$speed_vss - 2.6}] 113.6 [expr {$speed_vss + 1.6}]
cuts via2 112.3 [expr {$speed_vss - 2.5}] 113.1 [expr {$speed_vss - 1.7}]
rect m3 110.7 [expr {$speed_vss - 2.6}] 113.2 [expr {$speed_vss - 1.6}]
cuts via1 112.3 [expr {$speed_vss - 4.5}] 113.1 [expr {$speed_vss - 3.7}]
rect m2 112.2 [expr {$speed_vss - 4.6}] 113.2 [expr {$speed_vss - 1.6}]
rect m1 111.0 [expr {$plate_top - 0.5}] 115.0 [expr {$speed_vss - 3.6}]

# supply: a metal3 strap up the left side, feeding the pump, the clock generator, the controller
# and, under the capacitor's ground sheet, the comparator
rect m3 0 10.0 3.5 412.0
rect m2 0.5 [expr {$pump_y + 24.05}] [expr {$pump_x + 0.76}] [expr {$pump_y + 24.51}]
cuts via2 1.61 [expr {$pump_y + 24.14}] 1.89 [expr {$pump_y + 24.42}]
set clkgen_vdd [expr {$clkgen_y + 23.66}]
rect m1 1.0 $clkgen_vdd [expr {$clkgen_x + 1.2}] [expr {$clkgen_vdd + 0.6}]
cuts via1 1.2 [expr {$clkgen_vdd + 0.17}] 1.46 [expr {$clkgen_vdd + 0.43}]
cuts via2 2.4 [expr {$clkgen_vdd + 0.16}] 2.68 [expr {$clkgen_vdd + 0.44}]
rect m2 1.0 $clkgen_vdd 3.0 [expr {$clkgen_vdd + 0.6}]
set speed_vdd [expr {$speed_y + 37.28}]
rect m5 0.5 $speed_vdd [expr {$speed_x + 11.0}] [expr {$speed_vdd + 1.6}]
rect m5 0.3 [expr {$speed_vdd - 0.4}] 3.5 [expr {$speed_vdd + 2.0}]
cuts via4 0.7 [expr {$speed_vdd + 0.1}] 3.1 [expr {$speed_vdd + 1.5}]
rect m4 0.3 [expr {$speed_vdd - 2.6}] 3.5 [expr {$speed_vdd + 1.6}]
cuts via3 1.2 [expr {$speed_vdd - 2.5}] 2.4 [expr {$speed_vdd - 1.7}]
rect m2 0.5 408.5 763.0 411.5
cuts via2 1.0 409.0 3.0 411.0
cuts via2 761.0 409.0 763.0 411.0
rect m3 761.0 284.0 763.0 411.6
rect m3 670.0 [expr {$comparator_y + 43.0}] 763.0 [expr {$comparator_y + 46.5}]

# quiet ground: the comparator and divider reach the pin on a strap of their own
rect m1 730.0 0 736.0 [expr {$divider_y + 0.8}]
rect m1 [expr {$comparator_x + 30.5}] [expr {$comparator_y + 0.3}] 730.5 [expr {$comparator_y + 2.0}]
cuts via1 731.0 1.0 735.0 2.5
cuts via2 731.0 1.0 735.0 2.5

# substrate guard ring round the comparator and divider
set ring {647.0 228.0 766.0 414.5}
lassign $ring x1 y1 x2 y2
frame psd $x1 $y1 $x2 $y2 0.6
frame psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}] 0.17
frame li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}] 0.33
frame mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}] 0.17
frame m1 $x1 $y1 $x2 $y2 0.6

# divider output: the capacitor's metal4 is reached only from its left edge, because metal4 at its
# other edges is its ground stack, so the divider taps the bus there and runs under the ground sheet
set sense_y 385.0
rect m4 254.1 [expr {$sense_y - 0.4}] [expr {$cout_x + 1.0}] [expr {$sense_y + 1.6}]
cuts via3 254.29 [expr {$sense_y + 0.84}] 254.61 [expr {$sense_y + 1.16}]
rect m3 254.2 [expr {$sense_y - 0.25}] 254.7 [expr {$sense_y + 1.26}]
cuts via2 254.31 [expr {$sense_y - 0.14}] 254.59 [expr {$sense_y + 0.14}]
rect m2 254.2 [expr {$sense_y - 0.2}] 650.0 [expr {$sense_y + 0.2}]
cuts via2 649.36 [expr {$sense_y - 0.14}] 649.64 [expr {$sense_y + 0.14}]
rect m3 649.2 [expr {$sense_y - 1.5}] 657.0 [expr {$sense_y + 1.5}]

# FB from the divider's foot to the comparator's left input, VREF straight out to the right
set fb_x 661.83
set fb_y [expr {$comparator_y + 8.92}]
rect m2 $fb_x $fb_y [expr {$fb_x + 0.48}] [expr {$divider_y + 0.5}]
rect m2 $fb_x $fb_y [expr {$comparator_x - 31.0}] [expr {$fb_y + 0.46}]
label_net FB m2 [expr {$fb_x + 0.24}] [expr {$fb_y + 20.0}]
rect m2 [expr {$comparator_x + 31.0}] [expr {$comparator_y + 8.22}] $width [expr {$comparator_y + 8.68}]

# channel above the clock generator and controller: metal4 tracks, metal3 and metal2 risers
array set track {FIRE 322.0 ALLOW 324.0 MODE 326.0 CLK 328.0 EN 330.0 SLOW 332.0 AUTO 334.0}
proc track {net x1 x2} {
    set y $::track($net)
    rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
proc riser {net x y_from {width 0.48}} {
    set y $::track($net)
    rect m3 [expr {$x - $width / 2}] $y_from [expr {$x + $width / 2}] [expr {$y + 0.25}]
    cuts via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# clock generator inputs and outputs at its top edge
set clkgen_top [expr {$clkgen_y + 78.3}]
foreach {net x} {CLK 3.485 EN 9.435 ALLOW 11.285 FIRE 12.885} {
    riser $net [expr {$clkgen_x + $x}] $clkgen_top
}

# controller inputs at its left edge, each on a riser in the gap
foreach {net riser_x pin_y} {EN 120.0 31.62 AUTO 126.0 45.22 SLOW 132.0 46.58 CLK 138.0 62.9} {
    set y [expr {$speed_y + $pin_y}]
    riser $net $riser_x [expr {$y - 0.165}] 0.4
    rect m3 [expr {$riser_x - 0.2}] [expr {$y - 0.165}] [expr {$speed_x + 0.6}] [expr {$y + 0.165}]
}

# antenna diodes: the input pins' long metal3 and metal4 runs end on small gates, so each
# gate's own metal3 island gets a diode: EN, SLOW and AUTO at the controller, EN, ALLOW and FIRE
# at the clock generator
device antenna_diode sky130_fd_pr__diode_pw2nd_05v5 [list w 1 l 1]
foreach {net diode_x diode_y via_x stub_y} [list EN 146.0 260.6 146.0 [expr {$speed_y + 31.62}] \
        AUTO 146.0 274.6 146.0 [expr {$speed_y + 45.22}] SLOW 142.5 283.6 142.5 [expr {$speed_y + 46.58}]] {
    place antenna_diode $diode_x $diode_y
    set step [expr {$stub_y > $diode_y ? -1.0 : 1.0}]
    set via1_y [expr {$stub_y + $step * 1.0}]
    rect m1 [expr {$via_x - 0.2}] $diode_y [expr {$via_x + 0.2}] [expr {$via1_y - $step * 0.25}]
    cuts via1 [expr {$via_x - 0.13}] [expr {$via1_y - 0.13}] [expr {$via_x + 0.13}] [expr {$via1_y + 0.13}]
    rect m2 [expr {$via_x - 0.2}] [expr {min($via1_y, $stub_y) - 0.25}] [expr {$via_x + 0.2}] [expr {max($via1_y, $stub_y) + 0.25}]
    cuts via2 [expr {$via_x - 0.14}] [expr {$stub_y - 0.14}] [expr {$via_x + 0.14}] [expr {$stub_y + 0.14}]
}
foreach {net riser diode_x diode_y} {EN 9.435 36.0 316.5 ALLOW 11.285 46.5 314.3 FIRE 12.885 50.0 317.0} {
    set riser_x [expr {$clkgen_x + $riser}]
    set via_x [expr {$diode_x > $riser_x ? $diode_x - 2.7 : $diode_x + 3.0}]
    place antenna_diode $diode_x $diode_y
    rect m1 [expr {min($diode_x, $via_x) - 0.25}] [expr {$diode_y - 0.2}] [expr {max($diode_x, $via_x) + 0.25}] [expr {$diode_y + 0.2}]
    cuts via1 [expr {$via_x - 0.13}] [expr {$diode_y - 0.13}] [expr {$via_x + 0.13}] [expr {$diode_y + 0.13}]
    rect m2 [expr {min($riser_x, $via_x) - 0.25}] [expr {$diode_y - 0.25}] [expr {max($riser_x, $via_x) + 0.25}] [expr {$diode_y + 0.25}]
    cuts via2 [expr {$riser_x - 0.14}] [expr {$diode_y - 0.14}] [expr {$riser_x + 0.14}] [expr {$diode_y + 0.14}]
}

# controller outputs and FIRE at its top edge, fanned out on metal3
set speed_top [expr {$speed_y + 80.0}]
foreach {net pin_x pin_width via_y riser_x} {MODE 188.21 0.66 314.0 180.0 FIRE 188.87 0.26 315.5 184.0 ALLOW 189.79 0.26 317.0 194.0} {
    rect m2 [expr {$pin_x - $pin_width / 2}] [expr {$speed_top - 0.2}] [expr {$pin_x + $pin_width / 2}] $via_y
    cuts via2 [expr {$pin_x - 0.14}] [expr {$via_y - 0.14}] [expr {$pin_x + 0.14}] [expr {$via_y + 0.14}]
    rect m3 [expr {min($pin_x, $riser_x) - 0.24}] [expr {$via_y - 0.16}] [expr {max($pin_x, $riser_x) + 0.24}] [expr {$via_y + 0.16}]
    riser $net $riser_x [expr {$via_y - 0.16}]
}

track FIRE [expr {$clkgen_x + 12.5}] 253.4
track ALLOW [expr {$clkgen_x + 10.9}] 194.4
track MODE 0 180.4
track CLK 0 138.4
track EN 0 120.4
track SLOW 0 132.4
track AUTO 0 126.4
foreach net {FIRE ALLOW} {
    label_net $net m4 100.0 $track($net)
}

# STROBE and FIRE above the capacitor's top edge, away from its ground sheet: under the sheet they
# carried 136 and 155 fF, here 96 and 112 fF
set strobe_y 420.0
set fire_y 418.0
set strobe_x [expr {$clkgen_x + 41.535}]
rect m3 [expr {$strobe_x - 0.24}] [expr {$clkgen_top - 0.3}] [expr {$strobe_x + 0.24}] [expr {$strobe_y + 0.25}]
cuts via2 [expr {$strobe_x - 0.14}] [expr {$strobe_y - 0.14}] [expr {$strobe_x + 0.14}] [expr {$strobe_y + 0.14}]
rect m2 [expr {$strobe_x - 0.25}] [expr {$strobe_y - 0.1}] 644.2 [expr {$strobe_y + 0.1}]
cuts via1 643.87 [expr {$strobe_y - 0.13}] 644.13 [expr {$strobe_y + 0.13}]
rect m1 643.8 235.7 644.2 [expr {$strobe_y + 0.25}]
cuts via1 643.87 235.87 644.13 236.13
rect m2 643.8 235.9 [expr {$comparator_x + 0.3}] 236.1
cuts via2 [expr {$comparator_x - 0.14}] 235.86 [expr {$comparator_x + 0.14}] 236.14
rect m3 [expr {$comparator_x - 0.24}] 235.7 [expr {$comparator_x + 0.24}] [expr {$comparator_y + 1.0}]
label_net STROBE m2 400.0 $strobe_y

# FIRE out of the comparator's top and round the divider, metal3 where it crosses the supply's metal2
set fire_x [expr {$comparator_x + 7.0}]
rect m2 [expr {$fire_x - 0.5}] [expr {$comparator_y + 43.0}] [expr {$fire_x + 0.5}] 287.7
rect m2 [expr {$fire_x - 0.5}] 287.4 758.3 287.6
cuts via2 757.86 287.36 758.14 287.64
rect m3 757.8 287.3 758.2 [expr {$fire_y + 0.25}]
cuts via2 757.86 [expr {$fire_y - 0.14}] 758.14 [expr {$fire_y + 0.14}]
rect m2 252.7 [expr {$fire_y - 0.1}] 758.3 [expr {$fire_y + 0.1}]
cuts via2 252.86 [expr {$fire_y - 0.14}] 253.14 [expr {$fire_y + 0.14}]
rect m3 252.8 321.7 253.2 [expr {$fire_y + 0.25}]
cuts via3 252.84 321.84 253.16 322.16

# ports in the schematic's order
pin VDD m3 0 100.0 3.5 110.0
pin VSS m3 700.0 0 $bus_end 3.5
pin VOUT m4 247.0 0 255.0 2.0
pin CLK m4 0 [expr {$track(CLK) - 0.3}] 1.0 [expr {$track(CLK) + 0.3}]
pin VREF m2 [expr {$width - 1.0}] [expr {$comparator_y + 8.22}] $width [expr {$comparator_y + 8.68}]
pin EN m4 0 [expr {$track(EN) - 0.3}] 1.0 [expr {$track(EN) + 0.3}]
pin SLOW m4 0 [expr {$track(SLOW) - 0.3}] 1.0 [expr {$track(SLOW) + 0.3}]
pin AUTO m4 0 [expr {$track(AUTO) - 0.3}] 1.0 [expr {$track(AUTO) + 0.3}]
pin MODE m4 0 [expr {$track(MODE) - 0.3}] 1.0 [expr {$track(MODE) + 0.3}]

puts "oramp: [format %.2f $width] x [format %.2f $height] um, [format %.4f [expr {$width * $height / 1e6}]] mm2"
save oramp
gds write oramp
lef write oramp -hide
quit -noprompt
