# ----------------------------------------------------------------------------
# sb_startup.tcl   Magic layout of the start-up
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# Cells left from an earlier build would be loaded and drawn over, so the
# script starts from no cell of its own.
file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain sb_startup.mag sb_startup_*.mag sb_startup.gds]
drc off
tech unlock *
units internal

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One cell a device size, gate contact on top with via1 and Metal2, source
# and drain on Metal1 only.
set common {topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 doports 0}
foreach {cell kind size} {
    sb_startup_pullup  pmos  {w 0.45 l 10}
    sb_startup_sense   nmos  {w 1    l 10}
    sb_startup_kick    nmos  {w 0.45 l 10}
    sb_startup_inject  nmos  {w 0.45 l 3}
} {
    device $cell sg13g2::sg13_hv_$kind [dict merge $size $common]
    save $cell
}

load sb_startup
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Device origin is the gate centre. Contacts sit at x = +-5.19, so every
# strap first steps out to x = +-5.77, clear of the gate contact strip. The
# L 3 injectors have theirs at x = +-1.69.
set pitch   1.6
set column  13.0
set contact 5.06
set inject  1.56
set strap   5.64
set sense_y -5.9
set kick_y  [list [expr {$sense_y - 2.2}] [expr {$sense_y - 4.4}]]
set top_y   -3.6
set hold_y  -6.6

proc row_y {row} { return [expr {$row * $::pitch}] }

# step out from a contact on side -1 or +1 of the device at (x, y)
proc jog {x y side {bottom -0.22} {top 0.04}} {
    if {$side < 0} {
        rect m1 [expr {$x - $::strap - 0.26}] [expr {$y + $bottom}] [expr {$x - $::contact}] [expr {$y + $top}]
    } else {
        rect m1 [expr {$x + $::contact}] [expr {$y + $bottom}] [expr {$x + $::strap + 0.26}] [expr {$y + $top}]
    }
}

proc strap {x side y0 y1} {
    set inner [expr {$x + $side * $::strap}]
    set outer [expr {$x + $side * ($::strap + 0.26)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y0 - 0.22}] [expr {max($inner, $outer)}] [expr {$y1 + 0.04}]
}

# ----------------------------------------------------------------------------
# Pull-up chain
# ----------------------------------------------------------------------------

# Column A holds devices 1 to 12 upwards, column B devices 13 to 24
# downwards, so vdd and sense both end at the bottom of the gap. Device 0,
# the top of the chain, sits under column A below the n-well tie, and
# device 24, the power-down cut, drives the sense node.
for {set row 0} {$row < 12} {incr row} {
    place sb_startup_pullup 0 [row_y $row]
    place sb_startup_pullup $column [row_y $row]
}
place sb_startup_pullup 0 $top_y

# device 0 to device 1 on the right, past the end of the tie
jog 0 $top_y 1
jog 0 0 1
strap 0 1 $top_y 0

# column A, device k to k+1: odd k on the left, even k on the right
for {set k 1} {$k < 12} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    set lower [row_y [expr {$k - 1}]]
    set upper [row_y $k]
    jog 0 $lower $side
    jog 0 $upper $side
    strap 0 $side $lower $upper
}

# column B, device d in row 24 - d
for {set d 13} {$d < 24} {incr d} {
    set side [expr {($d - 13) % 2 ? -1 : 1}]
    set upper [row_y [expr {24 - $d}]]
    set lower [row_y [expr {23 - $d}]]
    jog $column $lower $side
    jog $column $upper $side
    strap $column $side $lower $upper
}

# device 12 to device 13 across the gap
set top [row_y 11]
rect m1 $contact [expr {$top - 0.22}] [expr {$column - $contact}] [expr {$top + 0.04}]

# gates of each row to the vss bus on Metal2, except the cut in row 0 of
# column B
set bus_left  [expr {$column + 6.15}]
set bus_right [expr {$column + 6.51}]
for {set row 1} {$row < 12} {incr row} {
    set y [row_y $row]
    rect m2 -4.89 [expr {$y + 0.205}] $bus_right [expr {$y + 0.495}]
}

# ----------------------------------------------------------------------------
# N-well and its tie
# ----------------------------------------------------------------------------

# The well steps down around device 0 under column A only, and keeps
# clear of the sense device.
rect nwell -6.6 -3.4 [expr {$column + 6.6}] [expr {[row_y 11] + 1.3}]
rect nwell -6.6 [expr {$top_y - 1.4}] 6.6 -3.4

set tie_y -2.0
rect hvnsd -5.97 [expr {$tie_y - 0.2}] 4.97 [expr {$tie_y + 0.2}]
rect hvnsc -5.9 [expr {$tie_y - 0.13}] 4.9 [expr {$tie_y + 0.13}]

# source of device 0 up to the tie
jog 0 $top_y -1
rect m1 [expr {-$strap - 0.26}] [expr {$top_y - 0.22}] [expr {-$strap}] [expr {$tie_y + 0.13}]
port_label vdd m1 -4.9 [expr {$tie_y - 0.13}] -3.9 [expr {$tie_y + 0.13}]

# ----------------------------------------------------------------------------
# Sense device and injectors
# ----------------------------------------------------------------------------

place sb_startup_sense $column $sense_y
place sb_startup_inject $column [lindex $kick_y 0]
place sb_startup_inject $column [lindex $kick_y 1]

# drain of device 24 down to the sense drain
set sense_x [expr {$column - $strap - 0.13}]
jog $column 0 -1
jog $column $sense_y -1 -0.5 -0.24
rect m1 [expr {$column - $strap - 0.26}] [expr {$sense_y - 0.5}] [expr {$column - $strap}] 0.04

# sense on to the injector gates on Metal2
via_at via1 $sense_x [expr {$sense_y - 0.37}] {0.3 0.21} {0.2 0.29}
set lowest [lindex $kick_y end]
rect m2 [expr {$sense_x - 0.15}] [expr {$lowest + 0.205}] [expr {$sense_x + 0.15}] [expr {$sense_y - 0.3}]
foreach y $kick_y {
    rect m2 [expr {$sense_x - 0.15}] [expr {$y + 0.205}] [expr {$column - 1.0}] [expr {$y + 0.495}]
}

# injector drains and the sense gate out to the left edge
set edge [expr {$column - 9.0}]
foreach name {pg pc} y $kick_y {
    rect m1 $edge [expr {$y - 0.22}] [expr {$column - $inject}] [expr {$y + 0.04}]
    port_label $name m1 $edge [expr {$y - 0.22}] [expr {$edge + 0.5}] [expr {$y + 0.04}]
}
rect m2 $edge [expr {$sense_y + 0.48}] [expr {$column - 4.5}] [expr {$sense_y + 0.77}]
port_label vr m2 $edge [expr {$sense_y + 0.48}] [expr {$edge + 0.5}] [expr {$sense_y + 0.77}]

# ----------------------------------------------------------------------------
# Substrate tie and vss
# ----------------------------------------------------------------------------

# One ptap strip beside the sources keeps all N+ within about 12 um of it.
set ptap_left  [expr {$column + 6.2}]
set ptap_right [expr {$column + 6.46}]
set ptap_top   [expr {$sense_y + 0.9}]
set ptap_foot  [expr {$lowest - 0.6}]
rect hvpsd [expr {$ptap_left - 0.07}] [expr {$ptap_foot - 0.07}] [expr {$ptap_right + 0.07}] [expr {$ptap_top + 0.07}]
rect hvpsc $ptap_left $ptap_foot $ptap_right $ptap_top

rect m1 [expr {$column + $contact}] [expr {$sense_y - 0.3}] $ptap_right [expr {$sense_y - 0.04}]
foreach y $kick_y {
    rect m1 [expr {$column + $inject}] [expr {$y - 0.22}] $ptap_right [expr {$y + 0.04}]
}

set ptap_x [expr {($ptap_left + $ptap_right) / 2}]
via_at via1 $ptap_x [expr {$ptap_top - 0.2}] {0.3 0.21} {0.2 0.29}
rect m2 $bus_left [expr {$ptap_top - 0.3}] $bus_right [expr {[row_y 11] + 0.495}]
rect m2 $bus_left [expr {$ptap_top - 0.345}] $bus_right [expr {$ptap_top - 0.055}]
port_label vss m1 $ptap_left $ptap_foot $ptap_right [expr {$ptap_foot + 1.0}]

# ----------------------------------------------------------------------------
# Power-down hold
# ----------------------------------------------------------------------------

# sense hold device under the well foot, drain to the sense strap
place sb_startup_kick 0 $hold_y
rect m1 $contact [expr {$hold_y - 0.22}] [expr {$column - $strap}] [expr {$hold_y + 0.04}]
rect m1 [expr {$column - $strap - 0.26}] [expr {$hold_y - 0.22}] [expr {$column - $strap}] [expr {$sense_y - 0.5}]

# The far end of the hold device lies more than 20 um from the vss tie on
# the right, so its source gets a tie of its own. Its Metal2 takes the gates
# of device 0 and of row 0 in column A, and joins row 1 so that this ground
# reaches the vss bus on metal and not only through the substrate.
set hold_tap_x   -6.13
set hold_tap_top [expr {$hold_y + 0.5}]
set hold_tap_low [expr {$hold_y - 0.5}]
rect hvpsd [expr {$hold_tap_x - 0.2}] [expr {$hold_tap_low - 0.07}] [expr {$hold_tap_x + 0.2}] [expr {$hold_tap_top + 0.07}]
rect hvpsc [expr {$hold_tap_x - 0.13}] $hold_tap_low [expr {$hold_tap_x + 0.13}] $hold_tap_top
rect m1 [expr {$hold_tap_x - 0.13}] [expr {$hold_y - 0.22}] [expr {-$contact}] [expr {$hold_y + 0.04}]

via_at via1 $hold_tap_x [expr {$hold_y - 0.09}] {0.3 0.21} {0.2 0.29}
rect m2 [expr {$hold_tap_x - 0.18}] [expr {$hold_y - 0.235}] [expr {$hold_tap_x + 0.18}] [expr {[row_y 1] + 0.495}]
foreach y [list $top_y 0 [row_y 1]] {
    rect m2 [expr {$hold_tap_x - 0.18}] [expr {$y + 0.205}] -4.89 [expr {$y + 0.495}]
}

# down on Metal2 from the hold gate, under device 0 and up the gap to the
# gate of device 24
set down_x -4.6
set down_y -4.5
set gap_x  [expr {$column / 2}]
rect m2 [expr {$down_x - 0.15}] [expr {$hold_y + 0.205}] [expr {$down_x + 0.15}] [expr {$down_y + 0.15}]
rect m2 [expr {$down_x - 0.15}] [expr {$down_y - 0.15}] [expr {$gap_x + 0.15}] [expr {$down_y + 0.15}]
rect m2 [expr {$gap_x - 0.15}] [expr {$down_y - 0.15}] [expr {$gap_x + 0.15}] 0.495
rect m2 [expr {$gap_x - 0.15}] 0.205 [expr {$column - 4.89}] 0.495
port_label down m2 [expr {$down_x - 0.15}] [expr {$hold_y + 0.205}] [expr {$down_x + 0.15}] [expr {$hold_y + 0.705}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save sb_startup
gds write sb_startup.gds
quit -noprompt
