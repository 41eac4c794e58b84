# ----------------------------------------------------------------------------
# sb_bank.tcl   layout of the common-centroid sink bank
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

file mkdir build/layout
cd build/layout
file delete -force sb_bank.ext sb_bank.gds
drc off
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Site rows from the bottom. ref is a reference unit, outK a switched unit
# of output K and onK the always-on unit of output K. The four always-on
# units take the sites diagonal to the centre, which lies on row 2 between
# columns 4 and 5, and every group has two units in each row.
set placement {
    {out0 out2 ref  out1 out3 out3 out1 ref  out2 out0}
    {out2 out1 out3 ref  on0  on1  out2 out0 ref  out3}
    {out1 out3 out2 out0 ref  ref  out0 out2 out3 out1}
    {out0 ref  out3 out1 on2  on3  ref  out0 out2 out1}
    {ref  out3 out2 out0 out1 out1 out0 out2 out3 ref }
}

set columns      10
set rows         5
set site_width   33.0
set site_height  11.0
set unit_width   31.72

# Spines left of the array, nearest first. The output spines carry the
# tops of the cascode stacks and are not ports, since each output leaves
# through its shield.
set spines       {out3 out2 out1 out0 vcn_sw vcn iref}
set ports        {vcn_sw vcn iref}
set spine_pitch  0.8
set spine_width  0.36

# shield column left of the spines, tie column at the far left
set shield_x     -2.6
set shield_y     {22.5 33.5 44.5 55.5}
set shield_rise  1.0
set gate_drop    2.5
set vdd_x        -4.9
set edge_x       -6.2

set array_x      9.0
set array_y      0.0
set ring_x       7.0
set rail_height  1.0

# ----------------------------------------------------------------------------
# Row cross-section
# ----------------------------------------------------------------------------

# Heights above the sink centre of a row. The output trunks cross the
# cascode drain strip, iref runs over the sink gate contacts, and the
# cascode gate lines run below the cascode.
set sink_centre  5.8
set trunk {
    out0    0.45
    out1    1.35
    out2    2.25
    out3    3.15
    iref    4.65
    vcn    -1.35
    vcn_sw -2.25
}
set trunk_width  0.3
set bridge_y     1.8

# ----------------------------------------------------------------------------
# Unit cross-section
# ----------------------------------------------------------------------------

# Device centres from the left edge of a site. The cascode centre sits
# 1.81 um above the sink centre, so the two diffusions end level.
set cascode_x    1.34
set cascode_rise 1.81
set sink_x       {8.02 17.70 27.38}

# generated device outlines, from the device centre
set sink_strip     {4.06 4.32 -4.025 3.835}
set sink_pad_top   4.045
set sink_pad_end   4.205
set cascode_strip  {1.06 1.32 -1.835 2.025}
set cascode_pad    {-2.205 -2.045}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# contacted substrate tie, vss on metal1
proc tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc trunk_y {row net} {
    global trunk
    return [expr {[sink_y $row] + [dict get $trunk $net]}]
}

proc sink_y {row} {
    global array_y site_height sink_centre
    return [expr {$array_y + ($row + 1) * $site_height + $sink_centre}]
}

proc site_x {column} {
    global array_x site_width
    return [expr {$array_x + ($column + 1) * $site_width}]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

set mos_common {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}

device sb_bank_sink    sg13g2::sg13_hv_nmos [concat $mos_common {w 8 l 8 topc 1 botc 0}]
device sb_bank_cascode sg13g2::sg13_hv_nmos [concat $mos_common {w 4 l 2 topc 0 botc 1}]
load sb_bank_array

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# A unit is the cascode and the top, middle and bottom sinks from left to
# right, chained by metal1 bridges. The bottom source drops to the rail.
proc devices {x s} {
    global cascode_x cascode_rise sink_x sink_strip cascode_strip bridge_y rail_height sink_centre
    set c [expr {$s + $cascode_rise}]
    place sb_bank_cascode [expr {$x + $cascode_x}] $c
    foreach offset $sink_x {
        place sb_bank_sink [expr {$x + $offset}] $s
    }

    set inner [lindex $cascode_strip 0]
    set left [expr {$x + $cascode_x + $inner}]
    foreach offset $sink_x {
        set right [expr {$x + $offset - [lindex $sink_strip 0]}]
        rect metal1 $left [expr {$s + $bridge_y - 0.2}] $right [expr {$s + $bridge_y + 0.2}]
        set left [expr {$x + $offset + [lindex $sink_strip 0]}]
    }

    set bottom [expr {$x + [lindex $sink_x end]}]
    rect metal1 [expr {$bottom + [lindex $sink_strip 0]}] [expr {$s - $sink_centre + $rail_height}] \
        [expr {$bottom + [lindex $sink_strip 1]}] [expr {$s + [lindex $sink_strip 2] + 0.1}]
}

proc unit {row column drain gate} {
    global cascode_x cascode_rise sink_x cascode_strip cascode_pad sink_pad_top
    set x [site_x $column]
    set s [sink_y $row]
    devices $x $s

    # sink gates up to iref
    set iref [trunk_y $row iref]
    foreach offset $sink_x {
        set gx [expr {$x + $offset}]
        rect metal1 [expr {$gx - 0.3}] [expr {$s + $sink_pad_top}] [expr {$gx + 0.3}] [expr {$iref + 0.15}]
        via_at via1 $gx $iref
    }

    # cascode drain onto its trunk
    lassign $cascode_strip inner outer low high
    set dx1 [expr {$x + $cascode_x - $outer}]
    set dx2 [expr {$x + $cascode_x - $inner}]
    set dy [trunk_y $row $drain]
    if {$dy > $s + $cascode_rise + $high - 0.15} {
        rect metal1 $dx1 [expr {$s + $cascode_rise + $high - 0.1}] $dx2 [expr {$dy + 0.15}]
    }
    via_at via1 [expr {($dx1 + $dx2) / 2}] $dy

    # cascode gate down to its line
    set gx [expr {$x + $cascode_x}]
    set gy [trunk_y $row $gate]
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$s + $cascode_rise + [lindex $cascode_pad 1]}]
    via_at via1 $gx $gy
}

# dummies, every terminal on vss
proc dummy {row column} {
    global cascode_x cascode_rise sink_x sink_strip cascode_strip cascode_pad sink_pad_end rail_height sink_centre
    set x [site_x $column]
    set s [sink_y $row]
    devices $x $s

    set c [expr {$s + $cascode_rise}]
    set cx [expr {$x + $cascode_x}]
    lassign $cascode_strip inner outer low high
    rect metal1 [expr {$cx - $outer}] [expr {$c + [lindex $cascode_pad 0]}] [expr {$cx + $outer}] [expr {$c + $low + 0.3}]
    rect metal1 [expr {$cx - 0.15}] [expr {$s - $sink_centre + $rail_height}] [expr {$cx + 0.15}] [expr {$c + $low}]

    lassign $sink_strip inner outer low high
    foreach offset $sink_x {
        set gx [expr {$x + $offset}]
        rect metal1 [expr {$gx - $outer}] [expr {$s + $high - 0.3}] [expr {$gx + $outer}] [expr {$s + $sink_pad_end}]
        rect metal1 [expr {$gx + $inner}] [expr {$s - $sink_centre + $rail_height}] [expr {$gx + $outer}] [expr {$s + $low + 0.1}]
    }
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row == $rows || $column < 0 || $column == $columns} {
            dummy $row $column
            continue
        }
        set kind [lindex $placement $row $column]
        switch -glob $kind {
            ref   {unit $row $column iref vcn}
            on*   {unit $row $column out[string range $kind 2 end] vcn}
            out*  {unit $row $column $kind vcn_sw}
        }
    }
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

# a rail under every site row and over the top one, closed by a ring
set right [expr {[site_x $columns] + $unit_width + 2.0}]
set top   [expr {$array_y + ($rows + 2) * $site_height}]
for {set row 0} {$row <= $rows + 2} {incr row} {
    set y [expr {$array_y + $row * $site_height}]
    tie $ring_x $y $right [expr {$y + $rail_height}]
}
tie $ring_x $array_y [expr {$ring_x + 1.0}] [expr {$top + $rail_height}]
tie [expr {$right - 1.0}] $array_y $right [expr {$top + $rail_height}]

# the outer rails run on round the shield column
tie $edge_x $array_y $ring_x [expr {$array_y + $rail_height}]
tie $edge_x $top $ring_x [expr {$top + $rail_height}]
tie $edge_x $array_y [expr {$edge_x + 0.8}] [expr {$top + $rail_height}]

# ----------------------------------------------------------------------------
# Trunks and spines
# ----------------------------------------------------------------------------

# port label at the top end of a Metal3 line
proc top_label {net x} {
    global spine_width spine_top
    box values [expr {$x - $spine_width / 2}]um [expr {$spine_top - 0.4}]um [expr {$x + $spine_width / 2}]um ${spine_top}um
    label $net c metal3
}

set end [expr {[site_x $columns] + $unit_width}]
set bottom [trunk_y 0 vcn_sw]
set spine_top [expr {[trunk_y [expr {$rows - 1}] iref] + 2.0}]
set index 0
foreach net $spines {
    set sx [expr {$ring_x - 1.0 - $index * $spine_pitch}]
    rect metal3 [expr {$sx - $spine_width / 2}] [expr {$bottom - 0.25}] [expr {$sx + $spine_width / 2}] $spine_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [trunk_y $row $net]
        rect metal2 [expr {$sx - 0.2}] [expr {$y - $trunk_width / 2}] $end [expr {$y + $trunk_width / 2}]
        via_at via2 $sx $y
    }
    if {$net in $ports} {
        top_label $net $sx
    }
    set spine_x($net) $sx
    incr index
}

# ----------------------------------------------------------------------------
# Output shields
# ----------------------------------------------------------------------------

# Each shield is a cascode cell. Its source reaches the output's spine on
# Metal2 in the gap between two site rows, its drain rises to the output
# port on Metal3, and its gate drops to the vdd line.
lassign $cascode_strip inner outer low high
set drain_x  [expr {$shield_x - ($inner + $outer) / 2}]
set source_x [expr {$shield_x + ($inner + $outer) / 2}]
foreach k {0 1 2 3} c $shield_y {
    place sb_bank_cascode $shield_x $c
    set y [expr {$c + $shield_rise}]

    via_at via1 $source_x $y {} {0.3 0.3}
    rect metal2 [expr {$source_x - 0.15}] [expr {$y - 0.15}] [expr {$spine_x(out$k) + 0.2}] [expr {$y + 0.15}]
    via_at via2 $spine_x(out$k) $y

    via_at via1 $drain_x $y {} {0.3 0.5}
    via_at via2 $drain_x $y {} {0.4 1.2}
    box values [um [expr {$drain_x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$drain_x + 0.1}]] [um [expr {$y + 0.1}]]
    label out$k c metal3

    set g [expr {$c - $gate_drop}]
    rect metal1 [expr {$shield_x - 0.15}] [expr {$g - 0.15}] [expr {$shield_x + 0.15}] [expr {$c + [lindex $cascode_pad 1]}]
    via_at via1 $shield_x $g
    rect metal2 [expr {$vdd_x - 0.2}] [expr {$g - 0.15}] [expr {$shield_x + 0.15}] [expr {$g + 0.15}]
    via_at via2 $vdd_x $g
}

set vdd_bottom [expr {[lindex $shield_y 0] - $gate_drop - 0.25}]
rect metal3 [expr {$vdd_x - $spine_width / 2}] $vdd_bottom [expr {$vdd_x + $spine_width / 2}] $spine_top
top_label vdd $vdd_x

box values ${ring_x}um ${array_y}um [expr {$ring_x + 1.0}]um [expr {$array_y + $rail_height}]um
label vss c metal1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# One flat cell, so that the extraction lists every device with its place.
flatten sb_bank
load sb_bank
select top cell
gds write sb_bank.gds
extract all
quit -noprompt
