source layout/draw.tcl
file mkdir build/layout
cd build/layout
snap internal

# 138 stacked pairs in 12 rows of 12 slots; each mirrored row leaves its last slot free
set pairs 138
set columns 12
set rows 12
if {$rows * $columns - $pairs != $rows / 2} {
    error "$pairs pairs do not leave one free slot in each mirrored row"
}

device cout_lower sky130_fd_pr__cap_mim_m3_1 [list w 30 l 30]
device cout_upper sky130_fd_pr__cap_mim_m3_2 [list w 30 l 30]

# capm2 sits 0.2 off the capm, away from the m3_1 contact strip, which must stay 1.34 from it
# (cap2m.11) while the capm2 still covers the capm contact (cap2m.8)
set shift 0.2

# generator geometry in um from the capm centre, the shift included: across a row with the m3_1
# strip on the near side, the m3_1 origin lies 0.73 towards it, its strip spans 16.16 to 16.64
# and its metal3 reaches 16.66; the m3_2 origin lies 1.345 from the capm2 centre towards the far
# side, where its metal4 reaches 18.29 and its metal5 contact strip spans 16.8 to 18.4, and its
# metal4 reaches 15.2 on the near side; along a row the strips and plates reach 15.14 (m3_1
# strip), 15.4 (m3_2 metal4) and 15.405 (m3_2 contact strip) from the centre
set lower_offset 0.73
set upper_offset 1.345
set strip {16.16 16.64}
set reach 16.66
set far_metal4 18.29
set near_metal4 15.2
set contact_metal5 {16.8 18.4}
set strip_half 15.14
set metal4_half 15.4
set contact_half 15.405

# rows are mirrored in turn, so that two rows share each metal4 strip gap and each contact gap
# and their generator via arrays land on one another
set pitch 31.0
set strip_gap 32.8
set contact_gap 35.2
set edge 18.5
set left 21.0

proc row_y {row} {
    return [expr {$::edge + ($row / 2) * ($::strip_gap + $::contact_gap) + ($row % 2) * $::contact_gap}]
}
proc column_x {column} {
    return [expr {$::left + $column * $::pitch}]
}
proc mirrored {row} {
    return [expr {$row % 2 == 0}]
}
proc length {row} {
    return [expr {[mirrored $row] ? $::columns - 1 : $::columns}]
}

set last_x [column_x [expr {$columns - 1}]]
set top_y [row_y [expr {$rows - 1}]]
set width [expr {$last_x + 22.9}]
set height [expr {$top_y + $edge}]

cellname create oramp_cout
load oramp_cout

# pairs: a mirrored row has its m3_1 strips below and its m3_2 contacts above
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set side [expr {[mirrored $row] ? -1 : 1}]
    set lower_turn [expr {[mirrored $row] ? 90 : 270}]
    set upper_turn [expr {[mirrored $row] ? 270 : 90}]
    for {set column 0} {$column < [length $row]} {incr column} {
        set x [column_x $column]
        place cout_lower $x [expr {$y + $side * $lower_offset}] $lower_turn
        place cout_upper $x [expr {$y - $side * ($shift + $upper_offset)}] $upper_turn
    }
}

# metal3: one VSS sheet under the whole cell
rect m3 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}]

# metal4: VOUT teeth from the bus at the left edge, which faces the pump, and VSS strips from
# the bus at the right edge, between them
set bus_right [expr {[column_x 0] - 16.0}]
rect m4 0 [expr {[row_y 0] - $reach}] $bus_right [expr {$top_y + $reach}]
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set end [expr {[column_x [expr {[length $row] - 1}]] + $metal4_half}]
    if {[mirrored $row]} {
        rect m4 $bus_right [expr {$y - $near_metal4}] $end [expr {$y + $far_metal4}]
    } else {
        rect m4 $bus_right [expr {$y - $far_metal4}] $end [expr {$y + $near_metal4}]
    }
}
set vss_bus [expr {$last_x + 16.6}]
set strip_left [expr {[column_x 0] - $strip_half}]
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    if {$row == 0} {
        rect m4 $strip_left [expr {$y - [lindex $strip 1]}] $vss_bus [expr {$y - [lindex $strip 0]}]
    } elseif {![mirrored $row]} {
        rect m4 $strip_left [expr {$y + [lindex $strip 0]}] $vss_bus [expr {$y + [lindex $strip 1]}]
    }
}
rect m4 $vss_bus [expr {[row_y 0] - $reach}] [expr {$vss_bus + 5.0}] [expr {$top_y + $reach}]
rect via3 [expr {$vss_bus + 0.4}] [expr {[row_y 0] - 16.0}] [expr {$vss_bus + 2.0}] [expr {$top_y + 16.0}]
rect via4 [expr {$vss_bus + 2.8}] [expr {[row_y 0] - 16.0}] [expr {$vss_bus + 4.4}] [expr {$top_y + 16.0}]

# metal5: VOUT bars over the contact gaps, joining each row's m3_2 contact strips; VSS
# everywhere else, 1.65 from the bars, with a bus down each side
set space 1.65
set bar_left [expr {[column_x 0] - $contact_half}]
set bar_right [expr {$last_x + $contact_half}]
set side_left [expr {$bar_left - $space}]
set side_right [expr {$bar_right + $space}]
rect m5 0 0 $side_left $height
rect m5 $side_right 0 $width $height
set band_bottom 0
for {set row 0} {$row < $rows} {incr row 2} {
    set y [row_y $row]
    rect m5 $bar_left [expr {$y + [lindex $contact_metal5 0]}] $bar_right [expr {$y + [lindex $contact_metal5 1]}]
    rect m5 $side_left $band_bottom $side_right [expr {$y + [lindex $contact_metal5 0] - $space}]
    set band_bottom [expr {$y + [lindex $contact_metal5 1] + $space}]
}
rect m5 $side_left $band_bottom $side_right $height

# substrate tap ring on VSS, tied up to the metal3 sheet
set ring 0.3
frame psd $ring $ring [expr {$width - $ring}] [expr {$height - $ring}] 0.6
frame psc 0.515 0.515 [expr {$width - 0.515}] [expr {$height - 0.515}] 0.17
frame li 0.435 0.435 [expr {$width - 0.435}] [expr {$height - 0.435}] 0.33
frame mcon 0.515 0.515 [expr {$width - 0.515}] [expr {$height - 0.515}] 0.17
frame m1 $ring $ring [expr {$width - $ring}] [expr {$height - $ring}] 0.6
foreach x [list 0.6 [expr {$width - 0.6}]] {
    for {set y 10.0} {$y < $height - 5.0} {set y [expr {$y + 20.0}]} {
        via via1 $x $y
        via via2 $x $y
    }
}
foreach y [list 0.6 [expr {$height - 0.6}]] {
    for {set x 10.0} {$x < $width - 5.0} {set x [expr {$x + 20.0}]} {
        via via1 $x $y
        via via2 $x $y
    }
}

pin VOUT m4 0 [expr {[row_y 0] - $reach}] $bus_right [expr {$top_y + $reach}]
pin VSS m5 $side_right 0 $width $height

puts "oramp_cout: [format %.2f $width] x [format %.2f $height] um"
cellname delete (UNNAMED)
save oramp_cout
writeall force
gds write oramp_cout
quit -noprompt
