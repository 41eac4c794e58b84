# ----------------------------------------------------------------------------
# sb_core.tcl   layout of the threshold-referenced core
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# vertical metal2 strap of 0.4 um
proc strap {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Every mirror leg is built from one 15/10 finger and every cascode from one
# 7.5/1 finger, so a half leg is two fingers of the same kind.
set mos_common {nf 1 m 1 guard 0 viagate 0 viasrc 100 viadrn 100}

device core_leg     sg13g2::sg13_hv_pmos [concat $mos_common {w 15 l 10 topc 1 botc 0}]
device core_cascode sg13g2::sg13_hv_pmos [concat $mos_common {w 7.5 l 1 topc 0 botc 1}]
device core_mpcb    sg13g2::sg13_hv_pmos [concat $mos_common {w 3 l 10 topc 0 botc 1}]
device core_mn1     sg13g2::sg13_hv_nmos [concat $mos_common {w 4 l 4 topc 1 botc 0}]
device core_mn3     sg13g2::sg13_hv_nmos [concat $mos_common {w 1 l 4 topc 1 botc 0}]
device core_mn2     sg13g2::sg13_hv_nmos [concat $mos_common {w 40 l 1 topc 1 botc 0}]
device core_off_pg  sg13g2::sg13_hv_pmos [concat $mos_common {w 1 l 1 topc 0 botc 1}]
device core_off_g2  sg13g2::sg13_hv_nmos [concat $mos_common {w 1 l 2 topc 1 botc 0}]

# The GDS loses the difference between rppd and rhigh, and the fix-up script
# restores it from the cell names, which begin with the device name.
set short rhigh
device rppd_core_long      sg13g2::rppd     {w 1 l 45.55 m 1 nx 1 guard 0 bar 0}
device ${short}_core_short sg13g2::$short   {w 1 l 4 m 1 nx 1 guard 0 bar 0}
device core_cmim           sg13g2::cap_cmim {w 20 l 20 nx 1 ny 1}

load sb_core

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# mirror row: column 0 and 21 are dummies, leg fingers centred on y = 0
set x0      84.0
set pitch   12.5
set yc      -22.0
set ntie    [expr {$yc - 5.6}]
set x_last  [expr {$x0 + 21 * $pitch}]
set x_pg    [expr {$x_last + 8.0}]
set x_mpcb  [expr {$x_last + 16.0}]
set x_right [expr {$x_mpcb + 8.0}]

# Legs D diode, R return to MN1, A and B bank references, C and S half
# legs. The order is mirrored about the row centre, so each leg's centroid
# falls on the centre.
set half  {A B D R C S R D B A}
set order [concat $half [lreverse $half]]

set x_net   {D xd R x1 A xa B xb C xc S xs}
set out_net {D pg R g2 A iref_a B iref_b C icas S icas_sw}

# x buses between the rows, output buses below the cascodes
set x_bus {}
foreach net {xd x1 xa xb xc xs} {
    dict set x_bus $net [expr {-9.5 - 1.4 * [llength [dict keys $x_bus]]}]
}
set bus {}
foreach net {iref_a iref_b icas icas_sw pg g2 pc vr vss down down_n} {
    dict set bus $net [expr {$yc - 8.0 - 1.4 * [llength [dict keys $bus]]}]
}

proc column_x {k} {
    global x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

# ----------------------------------------------------------------------------
# Mirror legs and cascodes
# ----------------------------------------------------------------------------

# leg finger: drain strip at x - 5.19, source at x + 5.19, gate contact on
# top at 7.625; cascode finger: source strip under the leg's drain strip,
# gate contact below at yc - 3.875. One-sided gate contacts move the
# generated device off its origin, so straps start deep inside the strips.
for {set k 0} {$k <= 21} {incr k} {
    set x  [column_x $k]
    set xc [expr {$x - 5.88}]
    place core_leg $x 0
    place core_cascode $xc $yc

    strap [expr {$x + 5.19}] 6.5 10.0
    strap [expr {$x - 5.19}] -6.5 [expr {$yc + 3.0}]

    # dummies with drain, gate and source on vdd, which LVS drops
    if {$k == 0 || $k == 21} {
        rect metal1 [expr {$x - 5.34}] 7.0 [expr {$x + 5.34}] 7.705
        rect metal1 [expr {$xc - 0.84}] [expr {$yc - 4.0}] [expr {$xc + 0.84}] [expr {$yc - 3.4}]
        continue
    }

    set leg [lindex $order [expr {$k - 1}]]
    set net [dict get $x_net $leg]
    set out [dict get $out_net $leg]
    via_at via2 [expr {$x - 5.19}] [dict get $x_bus $net] {0.5 0.6}
    strap [expr {$xc - 0.69}] [expr {$yc - 3.0}] [dict get $bus $out]
    via_at via2 [expr {$xc - 0.69}] [dict get $bus $out] {0.5 0.6}
}

# pg gate line over the leg gate contacts, pc line under the cascode gates
set x_first [column_x 1]
set x_end   [column_x 20]
rect metal1 [expr {$x_first - 4.94}] 7.545 [expr {$x_end + 4.94}] 7.76
rect metal1 [expr {$x_first - 5.88 - 0.44}] [expr {$yc - 4.0}] [expr {$x_end + 0.25}] [expr {$yc - 3.795}]

# x buses
foreach net [dict keys $x_bus] {
    set y [dict get $x_bus $net]
    rect metal3 [expr {$x_first - 5.6}] [expr {$y - 0.3}] [expr {$x_end - 4.7}] [expr {$y + 0.3}]
}

# pg line to the pg bus, past the right dummy on metal3
rect metal1 [expr {$x_end - 0.2}] 7.425 [expr {$x_end + 0.2}] 7.825
rect via1   [expr {$x_end - 0.1}] 7.525 [expr {$x_end + 0.1}] 7.725
rect metal2 [expr {$x_end - 0.3}] 7.325 [expr {$x_end + 0.3}] 7.925
rect via2   [expr {$x_end - 0.15}] 7.475 [expr {$x_end + 0.15}] 7.775
rect metal3 [expr {$x_end - 0.3}] 7.325 [expr {$x_pg + 0.3}] 7.925
via_at via2 $x_pg 7.625 {0.5 0.6}
strap $x_pg 7.625 [dict get $bus pg]
via_at via2 $x_pg [dict get $bus pg] {0.5 0.6}

# pc line down to the pc bus
set x_pc $x_end
rect metal1 [expr {$x_pc - 0.25}] [expr {$yc - 4.3}] [expr {$x_pc + 0.25}] [expr {$yc - 3.795}]
via_at via1 $x_pc [expr {$yc - 4.05}] {0.4 0.4} {0.4 0.5}
strap $x_pc [expr {$yc - 4.05}] [dict get $bus pc]
via_at via2 $x_pc [dict get $bus pc] {0.5 0.6}

# ----------------------------------------------------------------------------
# Cascode gate branch pMOS and n-well
# ----------------------------------------------------------------------------

place core_mpcb $x_mpcb $yc
rect metal1 [expr {$x_mpcb - 5.34}] [expr {$yc - 1.705}] [expr {$x_mpcb - 4.6}] [expr {$yc - 1.0}]
strap [expr {$x_mpcb - 5.19}] [expr {$yc - 0.5}] [dict get $bus pc]
via_at via2 [expr {$x_mpcb - 5.19}] [dict get $bus pc] {0.5 0.6}
strap [expr {$x_mpcb + 5.19}] [expr {$yc + 0.5}] 10.0

rect nwell [expr {$x0 - 11.0}] [expr {$ntie - 1.2}] $x_right 10.8

# n-well ties above the legs and below the cascodes, both on vdd
foreach {y_low y_high} [list 8.9 10.1 [expr {$ntie - 0.4}] [expr {$ntie + 0.4}]] {
    rect hvnsd  [expr {$x0 - 10.0}] $y_low [expr {$x_right - 1.0}] $y_high
    rect metal1 [expr {$x0 - 10.0}] [expr {$y_low + 0.15}] [expr {$x_right - 1.0}] [expr {$y_high - 0.15}]
    rect hvnsc  [expr {$x0 - 9.8}] [expr {$y_low + 0.2}] [expr {$x_right - 1.2}] [expr {$y_high - 0.2}]
}
rect metal2 [expr {$x0 - 10.0}] 9.0 [expr {$x_right - 1.0}] 10.0
rect via1   [expr {$x0 - 9.8}] 9.3 [expr {$x_right - 1.2}] 9.7
via_at via1 [expr {$x0 - 8.0}] $ntie {0.4 0.4} {0.4 0.5}
strap [expr {$x0 - 8.0}] $ntie 9.5

# output and supply buses, from the left edge to the right edge
foreach net [dict keys $bus] {
    set y [dict get $bus $net]
    rect metal3 2.0 [expr {$y - 0.3}] $x_right [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Threshold reference: MN1 beside MN3, MN2
# ----------------------------------------------------------------------------

# straps rise from each terminal to its bus: drain at x - 2.19 (l 4) or
# x - 0.69 (l 1), gate at x, source at x + 2.19 or x + 0.69
proc rise {x y net} {
    global bus
    strap $x $y [dict get $bus $net]
    via_at via2 $x [dict get $bus $net] {0.5 0.6}
}

foreach {cell x y w l drain source} {
    core_mn1 12.0 -52.0 4  4 g2 vss
    core_mn3 20.0 -52.0 1  4 pc vss
    core_mn2 30.0 -72.0 40 1 pg vr
} {
    place $cell $x $y
    set side [expr {$l / 2.0 + 0.19}]
    set gate [expr {$y + $w / 2.0 + 0.125}]
    rise [expr {$x - $side}] $y $drain
    rise [expr {$x + $side}] $y $source
    via_at via1 $x $gate {0.4 0.4} {0.4 0.5}
    rise $x $gate [expr {$cell eq "core_mn2" ? "g2" : "vr"}]
}

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------

# twelve segments side by side, a shorted rppd dummy at each end; the short
# rhigh tops line up with the rppd tops, y_top and y_bot are head metal centres
set xr     41.0
set yr     -72.0
set types  {dummy long long long long long long long long short short dummy}
set y_top  [expr {$yr + 23.015}]
set y_bot  [expr {$yr - 23.015}]
set y_hbot [expr {$y_top - 4.48}]

for {set j 0} {$j < 12} {incr j} {
    set x [expr {$xr + 2.5 * $j}]
    switch [lindex $types $j] {
        short   { place ${short}_core_short $x [expr {$y_top - 2.24}] }
        default { place rppd_core_long $x $yr }
    }
}

proc bridge {j1 y} {
    global xr
    set x1 [expr {$xr + 2.5 * $j1 - 0.48}]
    set x2 [expr {$xr + 2.5 * ($j1 + 1) + 0.48}]
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# series chain vr, r1 ... r8 on rppd, r9 between the short segments
foreach j {1 3 5 7} { bridge $j $y_bot }
foreach j {2 4 6 8} { bridge $j $y_top }
bridge 9 $y_hbot

rise [expr {$xr + 2.5}] $y_top vr
rise [expr {$xr + 25.0}] $y_top vss
foreach j {0 11} {
    set x [expr {$xr + 2.5 * $j}]
    strap $x $y_bot $y_top
    rise $x $y_top vss
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

foreach x {3.5 35.5 73.5} {
    rect hvpsd  [expr {$x - 0.5}] -99.0 [expr {$x + 0.5}] -46.0
    rect metal1 [expr {$x - 0.35}] -98.85 [expr {$x + 0.35}] -46.15
    rect hvpsc  [expr {$x - 0.3}] -98.8 [expr {$x + 0.3}] -46.2
    via_at via1 $x -46.6 {0.4 0.4} {0.4 0.5}
    rise $x -46.6 vss
}
rect hvpsd  3.0 -99.0 74.0 -98.0
rect metal1 3.15 -98.85 73.85 -98.15
rect hvpsc  3.2 -98.8 73.8 -98.2

# ----------------------------------------------------------------------------
# Compensation capacitor on g2
# ----------------------------------------------------------------------------

# top plate g2 through TopMetal1 to a Metal5 island, bottom plate vss
set xm 100.0
set ym -62.0
place core_cmim $xm $ym

rect metal6 [expr {$xm + 5.0}] [expr {$ym - 1.2}] [expr {$xm + 16.5}] [expr {$ym + 1.2}]
rect metal5 [expr {$xm + 12.5}] [expr {$ym - 5.0}] [expr {$xm + 16.5}] [expr {$ym + 1.2}]
rect via5   [expr {$xm + 13.5}] [expr {$ym - 1.0}] [expr {$xm + 15.5}] [expr {$ym + 1.0}]
rect metal4 [expr {$xm + 13.0}] [expr {$ym - 5.0}] [expr {$xm + 16.0}] [expr {$ym - 3.0}]
rect via4   [expr {$xm + 13.5}] [expr {$ym - 4.5}] [expr {$xm + 15.5}] [expr {$ym - 3.5}]
rect metal4 [expr {$xm + 14.0}] [expr {$ym - 4.0}] [expr {$xm + 15.0}] [dict get $bus g2]
via_at via3 [expr {$xm + 14.5}] [dict get $bus g2] {0.6 0.6}

rect metal5 [expr {$xm - 16.0}] [expr {$ym - 1.0}] [expr {$xm - 10.0}] [expr {$ym + 1.0}]
rect metal4 [expr {$xm - 16.0}] [expr {$ym - 1.0}] [expr {$xm - 13.0}] [expr {$ym + 1.0}]
rect via4   [expr {$xm - 15.5}] [expr {$ym - 0.5}] [expr {$xm - 13.5}] [expr {$ym + 0.5}]
rect metal4 [expr {$xm - 15.0}] [expr {$ym - 1.0}] [expr {$xm - 14.0}] [dict get $bus vss]
via_at via3 [expr {$xm - 14.5}] [dict get $bus vss] {0.6 0.6}

# ----------------------------------------------------------------------------
# Power-down switches
# ----------------------------------------------------------------------------

# g2 switch under MN1: drain to MN1's drain strap at x = 9.81, source to
# the tie at x = 3.5
set x_off_g2 8.0
set y_off_g2 -56.0
place core_off_g2 $x_off_g2 $y_off_g2
strap 9.81 -52.0 $y_off_g2
rect metal2 [expr {$x_off_g2 + 1.09}] [expr {$y_off_g2 - 0.2}] 10.01 [expr {$y_off_g2 + 0.2}]
rect metal1 3.5 [expr {$y_off_g2 - 0.2}] [expr {$x_off_g2 - 1.04}] [expr {$y_off_g2 + 0.2}]
via_at via1 $x_off_g2 [expr {$y_off_g2 + 0.625}] {0.4 0.4} {0.4 0.5}
rise $x_off_g2 [expr {$y_off_g2 + 0.625}] down

# pg switch in the n-well above the cascode gate pMOS: drain to the pg
# strap, source up to the vdd tie, gate down to the down_n bus
set y_off_pg -12.0
place core_off_pg $x_mpcb $y_off_pg
rect metal2 [expr {$x_pg - 0.2}] [expr {$y_off_pg - 0.2}] [expr {$x_mpcb - 0.59}] [expr {$y_off_pg + 0.2}]
strap [expr {$x_mpcb + 0.69}] $y_off_pg 10.0
via_at via1 $x_mpcb [expr {$y_off_pg - 0.625}] {0.4 0.4} {0.4 0.5}
rise $x_mpcb [expr {$y_off_pg - 0.625}] down_n

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label vdd metal2 [expr {$x0 - 9.5}] 9.1 [expr {$x0 - 9.5}] 9.1
foreach net {iref_a iref_b icas icas_sw pg pc vr vss down down_n} {
    set y [dict get $bus $net]
    port_label $net metal3 2.5 $y 2.5 $y
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write sb_core.gds

# flat copy for the placement check, saved and extracted with device positions
flatten sb_core_flat
load sb_core_flat
save sb_core_flat
extract all
quit -noprompt
