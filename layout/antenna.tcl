# antenna check of one drawn cell from its gds, extracted in build/antenna/<cell>; the cell is
# $ANTENNA_CELL, the top cell oramp by default

proc report {line} {
    puts $line
    flush stdout
}

set cell oramp
if {[info exists env(ANTENNA_CELL)] && $env(ANTENNA_CELL) ne ""} {
    set cell $env(ANTENNA_CELL)
}
set root [pwd]
set gds [file join $root build layout $cell.gds]
set scratch [file join $root build antenna $cell]
report "antenna_cell = $cell"

# magic makes an empty cell when asked to load one it does not hold, so check the gds first
if {![file isfile $gds]} {
    error "antenna: no layout $gds"
}
file delete -force $scratch
file mkdir $scratch
cd $scratch
gds read $gds
if {[cellname list exists $cell] eq "0"} {
    error "antenna: $gds holds no cell $cell"
}
load $cell
select top cell
set bounds [box values]
if {[lindex $bounds 0] >= [lindex $bounds 2] || [lindex $bounds 1] >= [lindex $bounds 3]} {
    error "antenna: $cell is empty"
}

extract do local
extract all

# antennacheck prints no count: in debug mode it prints one line for each gate net and plane in
# violation, which the log parser counts
feedback clear
antennacheck debug
antennacheck
report "antenna_feedback = [feedback count]"
report "antenna_check = complete"
quit -noprompt
