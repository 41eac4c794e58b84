# ----------------------------------------------------------------------------
# spindle_bias.tcl   Magic layout of the whole macro
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# Cells left from an earlier build would be loaded and drawn over, so the
# script starts from no cell of its own. The blocks' extraction goes to a
# folder of its own, because sb_bank.ext beside the GDS belongs to the bank's
# matching check.
file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain spindle_bias.mag spindle_bias.gds spindle_bias.lef spindle_bias.ext] \
    spindle_bias_ext
file mkdir spindle_bias_ext
source block_ports.tcl
drc off
snap internal

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Read-only cells are written back from their own GDS, so the resistor
# markers that Magic does not know survive.
gds readonly true
foreach block {sb_bank sb_core sb_startup sb_cascode sb_power} {
    gds read $block.gds
}

load spindle_bias
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Bank A along the bottom, bank B flipped along the top, so that both sets
# of spines at the left end face the strip between them. The core is turned
# over at the right end of the strip with its ports facing left, and the
# cascode bias, sb_power and the start-up sit left of it. Every block in the
# strip stands 1 um above bank A, where its ground reaches the bank's top
# rail on Metal1, and keeps its thick oxide 1 um from its neighbours'.
set width    416.5
set height   236.54
set ring     1.0
set pin_long 1.0

# instance, cell, turn (h mirrors x, v mirrors y) and the lower left corner
# of its bounding box
set placement {
    Xbank_a   sb_bank     {}  2.0     2.0
    Xbank_b   sb_bank     v   2.0     156.0
    Xcascode  sb_cascode  {}  14.0    81.54
    Xpower    sb_power    {}  67.8    81.54
    Xstartup  sb_startup  {}  112.7   81.54
    Xcore     sb_core     h   165.19  81.57
}

# Metal4 runs vertical and Metal5 horizontal, over blocks that use Metal1 to
# Metal3. The core's capacitor uses Metal4 and Metal5 too, in its lower half
# away from the ports, where nothing of the top cell passes.
set wire4 0.3
set wire5 0.5

# one Metal5 row a net between the blocks and bank B, from the bottom
set row_y0    140.0
set row_pitch 1.2
set rows      {iref_a vcn vcn_sw icas icas_sw lp down down_n vr pg pc iref_b pd}

# Metal4 columns of the core's ports, left of its port edge
set column_x0    141.5
set column_pitch 1.5
set columns      {vr down pc down_n icas icas_sw iref_a iref_b pg}

# width of the supply straps on Metal5
set strap      2.0

# spine taps in bank coordinates
set spine_tap  66.6

proc row_y {net} {
    return [expr {$::row_y0 + [lsearch $::rows $net] * $::row_pitch}]
}

proc column_x {net} {
    return [expr {$::column_x0 + [lsearch $::columns $net] * $::column_pitch}]
}

# ----------------------------------------------------------------------------
# Placement helpers
# ----------------------------------------------------------------------------

# top-cell point of a block's origin, from the corner of its box
proc origin {cell turn left bottom} {
    lassign [dict get $::block_box $cell] x1 y1 x2 y2
    switch $turn {
        h       { return [list [expr {$left + $x2}] [expr {$bottom - $y1}]] }
        v       { return [list [expr {$left - $x1}] [expr {$bottom + $y2}]] }
        default { return [list [expr {$left - $x1}] [expr {$bottom - $y1}]] }
    }
}

proc place_block {instance cell turn left bottom} {
    lassign [origin $cell $turn $left $bottom] x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$turn child 0 0
    identify $instance
    select clear
}

# a point of a block, in block coordinates, in the top cell
proc at {instance x y} {
    set index [lsearch $::placement $instance]
    lassign [lrange $::placement $index [expr {$index + 4}]] name cell turn left bottom
    lassign [origin $cell $turn $left $bottom] x0 y0
    switch $turn {
        h       { return [list [expr {$x0 - $x}] [expr {$y0 + $y}]] }
        v       { return [list [expr {$x0 + $x}] [expr {$y0 - $y}]] }
        default { return [list [expr {$x0 + $x}] [expr {$y0 + $y}]] }
    }
}

proc cell_of {instance} {
    return [lindex $::placement [expr {[lsearch $::placement $instance] + 1}]]
}

# label point of a block port in the top cell
proc port_at {instance port} {
    lassign [dict get $::block_port [cell_of $instance] $port] x y
    return [at $instance $x $y]
}

# x of a block port's label, in block coordinates
proc port_x {instance port} {
    return [lindex [dict get $::block_port [cell_of $instance] $port] 0]
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

proc vertical {x y1 y2} {
    set half [expr {$::wire4 / 2}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ends exactly at x1 and x2, where a pad or the edge is
proc horizontal {y x1 x2 {wide {}}} {
    set half [expr {($wide eq "" ? $::wire5 : $wide) / 2}]
    rect metal5 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# A tap is a point already on Metal4. Each rises or falls to the net's row
# and the row joins them.
proc route {net taps} {
    set y [row_y $net]
    set xs {}
    foreach tap $taps {
        lassign $tap x ty
        vertical $x $ty $y
        stack_at $x $y 4 5
        lappend xs $x
    }
    set ::row_start($net) [tcl::mathfunc::min {*}$xs]
    horizontal $y $::row_start($net) [tcl::mathfunc::max {*}$xs]
}

# Metal3 of a block up to Metal4 at a point
proc tap3 {point} {
    lassign $point x y
    stack_at $x $y 3 4
    return $point
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

foreach {instance cell turn left bottom} $placement {
    place_block $instance $cell $turn $left $bottom
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

# p+ tie on Metal1 around the macro, joined to the banks' outer rails and
# right-hand tie columns. Its pSD, 0.03 um wider than the tie, is the
# macro's edge.
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

set low    0.03
set inside [expr {$low + $ring}]
set far_x  [expr {$width - $low}]
set far_y  [expr {$height - $low}]
tie $low $low $far_x $inside
tie $low [expr {$height - $inside}] $far_x $far_y
tie $low $low $inside $far_y
tie [expr {$width - $inside}] $low $far_x $far_y

# outer rail of each bank across to the ring, and its right tie column
lassign [dict get $block_piece sb_bank vss] rail_left rail_bottom rail_right rail_top
foreach instance {Xbank_a Xbank_b} edge [list $ring [expr {$height - $ring}]] {
    lassign [at $instance $rail_left 0.5] left outer
    lassign [at $instance $rail_right $rail_top] right inner
    rect metal1 $left [expr {min($outer, $edge)}] $right [expr {max($outer, $edge)}]
    rect metal1 [expr {$right - 0.5}] [expr {min($outer, $inner)}] [expr {$width - $ring}] [expr {max($outer, $inner)}]
}

# ----------------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------------

# Each block's substrate tie drops to bank A's top rail on Metal1, and a
# Metal5 strap over that rail runs to the vss pin.
set rail_y [lindex [at Xbank_a 0 [expr {$rail_top - 0.5}]] 1]
set vss_y  $rail_y

proc drop {x1 x2 top} {
    rect metal1 [expr {min($x1, $x2)}] $::rail_y [expr {max($x1, $x2)}] $top
}

# core and cascode bias: tie strips along their bottom edges
lassign [at Xcore 249.0 0.65] left top
drop $left [lindex [at Xcore 0.3 0] 0] $top
lassign [at Xcascode 23.5 0.5] left top
drop $left [lindex [at Xcascode 51.5 0] 0] $top

# sb_power: tie column at its right edge, start-up: tie strip at its right
lassign [at Xpower 35.2 -3.15] left top
drop $left [expr {$left + 0.26}] $top
lassign [at Xstartup 19.2 -10.7] left top
drop $left [expr {$left + 0.26}] $top

horizontal $vss_y 0 [expr {$width - 0.1}] $strap
for {set x 19.5} {$x < 407.5} {set x [expr {$x + 25.0}]} {
    stack_at $x $rail_y 1 5 0.8 0.6
}
stack_at 0.5 $vss_y 1 5 0.8 0.6
stack_at [expr {$width - 0.5}] $vss_y 1 5 0.8 0.6

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# A Metal5 strap over the core's vdd rail, with stacks down to it, runs to
# the vdd pin. The other blocks rise to it on Metal4.
lassign [port_at Xcore vdd] core_port vdd_y
horizontal $vdd_y 0 [lindex [at Xcore 4.0 0] 0] $strap
for {set x 10.0} {$x < 249} {set x [expr {$x + 25.0}]} {
    stack_at [lindex [at Xcore $x 0] 0] $vdd_y 2 5 0.8 0.4
}

foreach point [list [tap3 [at Xcascode [port_x Xcascode vdd] 38.9]] [tap3 [at Xpower [port_x Xpower vdd] -2.5]]] {
    lassign $point x y
    vertical $x $y $vdd_y
    stack_at $x $vdd_y 4 5
}

# each bank's shield gates, from the top of its vdd line
foreach instance {Xbank_a Xbank_b} {
    lassign [tap3 [at $instance [port_x $instance vdd] $spine_tap]] x y
    vertical $x $y $vdd_y
    stack_at $x $vdd_y 4 5
}

# start-up vdd on its n-well tie, Metal1 only
lassign [at Xstartup -1.0 -2.0] x y
stack_at $x $y 1 4
vertical $x $y $vdd_y
stack_at $x $vdd_y 4 5

# ----------------------------------------------------------------------------
# Bank spines
# ----------------------------------------------------------------------------

# vcn and vcn_sw run straight from bank A's spines to bank B's. The
# references leave each bank for a row of their own.
foreach net {iref vcn vcn_sw} {
    lassign [dict get $block_port sb_bank $net] spine_x
    set bank_tap($net,a) [tap3 [at Xbank_a $spine_x $spine_tap]]
    set bank_tap($net,b) [tap3 [at Xbank_b $spine_x $spine_tap]]
}
foreach net {vcn vcn_sw} {
    lassign $bank_tap($net,a) x low
    vertical $x $low [lindex $bank_tap($net,b) 1]
}

# outputs on Metal5 straight out to the left edge, from the shield drains
set pin_points {}
foreach instance {Xbank_a Xbank_b} first {0 4} {
    foreach k {0 1 2 3} {
        lassign [port_at $instance out$k] x py
        stack_at $x $py 3 5
        horizontal $py 0 $x
        dict set pin_points out[expr {$first + $k}] $py
    }
}

# ----------------------------------------------------------------------------
# Core ports
# ----------------------------------------------------------------------------

# Each port's own line runs on past the core's edge to its column, on
# Metal3, or on Metal2 for down_n, as wide as in the core.
set line_width {vr 0.6 down 0.6 pc 0.6 down_n 0.4}
foreach net $columns {
    lassign [dict get $block_port sb_core $net] px py metal
    lassign [at Xcore $px $py] edge y
    set x [column_x $net]
    set half [expr {([dict exists $line_width $net] ? [dict get $line_width $net] : 0.5) / 2}]
    rect $metal [expr {$x - 0.2}] [expr {$y - $half}] [expr {$edge + 0.5}] [expr {$y + $half}]
    stack_at $x $y [string index $metal end] 4
    set core_tap($net) [list $x $y]
}

# ----------------------------------------------------------------------------
# Block ports
# ----------------------------------------------------------------------------

# Metal3 tops of the cascode bias and sb_power. Taps of down and down_n
# sit at two heights, since their tracks are 0.6 um apart.
foreach net {icas icas_sw down lp vcn vcn_sw} {
    set cascode_tap($net) [tap3 [at Xcascode [port_x Xcascode $net] 38.9]]
}
set power_tap(pd)     [tap3 [at Xpower [port_x Xpower pd] 44.1]]
set power_tap(down)   [tap3 [at Xpower [port_x Xpower down] 44.2]]
set power_tap(down_n) [tap3 [at Xpower [port_x Xpower down_n] 43.2]]

# Start-up ports on Metal1 and Metal2, stacked up beside their labels at
# steps of 1 um, so that their Metal4 lines pass clear of each other.
lassign [at Xstartup [port_x Xstartup down] -6.0] x y
stack_at $x $y 2 4
set startup_tap(down) [list $x $y]
foreach net {vr pg pc} step {0.25 1.25 2.25} {
    lassign [dict get $block_port sb_startup $net] px py metal
    lassign [at Xstartup [expr {$px + $step}] $py] x y
    stack_at $x $y [string index $metal end] 4
    set startup_tap($net) [list $x $y]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

route iref_a  [list $bank_tap(iref,a) $core_tap(iref_a)]
route iref_b  [list $bank_tap(iref,b) $core_tap(iref_b)]
route vcn     [list [list [lindex $bank_tap(vcn,a) 0] [row_y vcn]] $cascode_tap(vcn)]
route vcn_sw  [list [list [lindex $bank_tap(vcn_sw,a) 0] [row_y vcn_sw]] $cascode_tap(vcn_sw)]
route icas    [list $cascode_tap(icas) $core_tap(icas)]
route icas_sw [list $cascode_tap(icas_sw) $core_tap(icas_sw)]
route down    [list $cascode_tap(down) $power_tap(down) $startup_tap(down) $core_tap(down)]
route down_n  [list $power_tap(down_n) $core_tap(down_n)]
route vr      [list $startup_tap(vr) $core_tap(vr)]
route pg      [list $startup_tap(pg) $core_tap(pg)]
route pc      [list $startup_tap(pc) $core_tap(pc)]
route lp      [list $cascode_tap(lp)]
route pd      [list $power_tap(pd)]

# the input rows run on to the left edge
horizontal [row_y lp] 0 [lindex $cascode_tap(lp) 0]
horizontal [row_y pd] 0 [lindex $power_tap(pd) 0]

# Nets between blocks are named on their rows, so that the extraction lists
# them by name.
foreach net {iref_a iref_b vcn vcn_sw icas icas_sw down down_n vr pg pc} {
    set x [expr {$row_start($net) + 1.0}]
    box values [um $x] [um [row_y $net]] [um $x] [um [row_y $net]]
    label $net c metal5
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Every pin is on Metal5 at the left edge, made in the order of the
# subcircuit.
set half [expr {$strap / 2}]
pin vdd metal5 0 [expr {$vdd_y - $half}] $pin_long [expr {$vdd_y + $half}] inout power
pin vss metal5 0 [expr {$vss_y - $half}] $pin_long [expr {$vss_y + $half}] inout ground
set half [expr {$wire5 / 2}]
foreach net {lp pd} {
    pin $net metal5 0 [expr {[row_y $net] - $half}] $pin_long [expr {[row_y $net] + $half}] input signal
}
for {set k 0} {$k < 8} {incr k} {
    set y [dict get $pin_points out$k]
    pin out$k metal5 0 [expr {$y - $half}] $pin_long [expr {$y + $half}] output signal
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write spindle_bias.gds

# The LEF's size is the pSD edge, which Magic does not count in the cell's
# bounding box.
box values 0 0 [um $width] [um $height]
units internal
property FIXED_BBOX [box values]
units microns
lef write spindle_bias -hide

# The kit's step of 7 um cuts the top wiring's overlap with the blocks into
# small pieces, takes minutes, and gave out3 half the capacitance that the
# flat extraction adds to it. One step over the whole macro agrees with it.
extract path spindle_bias_ext
extract stepsize 1000
extract all
file copy -force spindle_bias_ext/spindle_bias.ext spindle_bias.ext
quit -noprompt
