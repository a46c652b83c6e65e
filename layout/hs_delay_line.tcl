# hs_delay_line: 50 delay cells, the far-end cell and a dummy at each end, in one row

# make layout runs this in Magic's batch mode with the kit's magicrc, and the last argument names
# the GDS to write. Lengths are in um. Every cell is placed in the same orientation, and within a
# cell the reverse inverter is the forward one turned by 180 degrees, so that both inverters and
# their inner nodes see nearly the same wiring.

set out [lindex $argv end]
set cells 50

units microns
snap internal
drc off
crashbackups stop

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias with their pads, long along x, except Metal1 under via1, which is long along y
proc via {x y {upper 2}} {
    set lower [expr {$upper - 1}]
    if {$lower == 1} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        rect m$lower [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    rect m$upper [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell name x y {orientation ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# Devices from the kit's generators

# The generators draw no vias. With its gate contact on top, a device's channel center sits
# 0.095 um below its cell's origin, which the cell turns to lie across the row.
load hs_delay_devices -silent
set devices {
    data_n   sg13_lv_nmos 0.3  0.5
    enable_n sg13_lv_nmos 0.45 0.13
    data_p   sg13_lv_pmos 0.75 0.24
    enable_p sg13_lv_pmos 0.68 0.13
}
foreach {kind type w l} $devices {
    box 0 0 0 0
    magic::gencell sg13g2::$type $kind w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $kind
    set def($kind) [instance list celldef $kind]
    select clear
}

# Cell

# Every device lies across the row, channel width along x and length along y, and the four
# stacks stand in one column: the forward inverter in the lower half, VDD and the well tap in the
# middle, and the reverse inverter in the upper half, which is the lower half turned by 180
# degrees. Each data gate is contacted next to the strap of its own node, A at the left and B at
# the right, and each data drain row runs across to the other side, so A and B never cross.
set width 1.96
set height 10.96
set vss_y 0.0
set vdd_y [expr {$height / 2}]

load hs_delay_cell -silent

# a rectangle and its image under the half turn about the cell's center
proc both {layer x1 y1 x2 y2} {
    global width height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]
}

# a device by its channel center, gate contact to the left (270) or right (90)
proc device {kind name x y orientation} {
    global def
    set shift [expr {$orientation == 270 ? -0.095 : 0.095}]
    place $def($kind) $name [expr {$x + $shift}] $y $orientation
}

# a device of the lower half and its image
proc pair {kind lower upper x y} {
    global width height
    device $kind $lower $x $y 270
    device $kind $upper [expr {$width - $x}] [expr {$height - $y}] 90
}

# stacks, from the VSS rail up
# XPR2 sits 0.2 um right of the image of XPF2, which keeps its rows away from the A strap.
pair enable_n XNF2 XNR2 0.865 0.765
pair data_n   XNF1 XNR1 0.79 1.97
pair data_p   XPF1 XPR1 1.015 3.64
device enable_p XPF2 1.18 4.715 270
device enable_p XPR2 0.98 6.245 90

# rails and taps
# The well tap's nSD runs past the PMOS diffusions on both sides. Ending inside them, it left
# slivers of pSD at its ends (pSD.a).
both m1 0 [expr {$vss_y - 0.2}] $width [expr {$vss_y + 0.2}]
both psd 0.3 [expr {$vss_y - 0.15}] [expr {$width - 0.3}] [expr {$vss_y + 0.15}]
both psc 0.4 [expr {$vss_y - 0.08}] [expr {$width - 0.4}] [expr {$vss_y + 0.08}]
rect m1 0.71 [expr {$vdd_y - 0.15}] 1.45 [expr {$vdd_y + 0.15}]
rect nsd 0.5 [expr {$vdd_y - 0.15}] 1.7 [expr {$vdd_y + 0.15}]
rect nsc 0.78 [expr {$vdd_y - 0.08}] 1.38 [expr {$vdd_y + 0.08}]
rect nwell -0.16 2.87 [expr {$width + 0.16}] [expr {$height - 2.87}]
rect m2 0 [expr {$vdd_y - 0.15}] $width [expr {$vdd_y + 0.15}]
via 1.08 $vdd_y

# sources to the rails
both m1 0.71 [expr {$vss_y + 0.2}] 1.02 0.64
rect m1 1.19 4.84 1.45 [expr {$vdd_y + 0.15}]
rect m1 0.99 [expr {$vdd_y - 0.15}] 1.25 6.12

# inner nodes nf and pf, nr and pr
both m1 0.71 0.89 0.87 1.66
both m1 0.91 3.82 1.12 4.59

# A strap, data drain rows and data gate stubs
# A line node is one A strap with the four B stubs of the cell before it jumpered on, so the
# node carries a single strap over the cell's height. The data devices stand 0.2 um clear of
# the strap's gate stubs, because B rows ending 0.21 um from the A strap coupled neighbouring
# nodes by 0.33 fF against 0.23 fF now.
rect m1 0.14 1.74 0.3 9.22
both m1 0.71 2.28 [expr {$width - 0.14}] 2.54
both m1 0.71 3.2 [expr {$width - 0.14}] 3.46
both m1 0.14 1.74 0.5 2.2
both m1 0.14 3.51 0.5 3.77

# enable gates, each with a piece of its track
set enable_gates {0.42 0.765 1.54 6.245 0.62 4.715 1.54 10.195}
foreach {x y} $enable_gates {
    rect m2 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
}
via 0.42 0.765
via 1.54 6.245
via 0.62 4.715
via 1.54 10.195

# Metal1 for the minimum area at the enable gates
both m1 0.315 0.545 0.525 0.985
rect m1 0.515 4.495 0.725 4.935
rect m1 1.435 6.025 1.645 6.465

save hs_delay_cell

# Line

# Dummy, the cells of the line, the far-end cell, dummy. The B stubs of a cell meet the next
# cell's A strap on Metal1 jumpers, which the dummies do not get.
load hs_delay_line -silent
set last [expr {$cells + 2}]
for {set index 0} {$index <= $last} {incr index} {
    set name [expr {$index == 0 || $index == $last ? "XD$index" : "X$index"}]
    place hs_delay_cell $name [expr {$index * $width}] 0
}
set stubs {2.28 2.54 3.2 3.46 7.19 7.45 8.76 9.22}
for {set index 1} {$index <= $cells} {incr index} {
    set x [expr {($index + 1) * $width}]
    foreach {y1 y2} $stubs {
        rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
}

# DIR and DIRB tracks over the line and its far-end cell
# Each signal runs on two Metal2 tracks, one per row of its enable gates, joined by one Metal3
# riser near the start. With a riser in every cell, DIR and DIRB ran side by side across the
# middle and coupled 8.6 fF over 36 cells.
set right [expr {($cells + 2) * $width}]
foreach {x y} $enable_gates {
    rect m2 [expr {$width + $x - 0.35}] [expr {$y - 0.105}] [expr {$right - $width + $x + 0.35}] [expr {$y + 0.105}]
}
foreach {x y1 y2} [list [expr {$width + 1.4}] 0.765 6.245 [expr {2 * $width + 1.0}] 4.715 10.195] {
    via $x $y1 3
    via $x $y2 3
    rect m3 [expr {$x - 0.105}] $y1 [expr {$x + 0.105}] $y2
}

# far end: B of the far-end cell to VDD, on Metal3 past the enable gate of XPR2
set x [expr {$right - 0.22}]
rect m1 [expr {$x - 0.08}] 2.28 [expr {$x + 0.08}] 3.46
rect m1 [expr {$x - 0.08}] 7.19 [expr {$x + 0.08}] 9.22
foreach y {2.87 8.0} {
    via $x $y
    via $x $y 3
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
}
via $x $vdd_y 3
rect m3 [expr {$x - 0.105}] 2.87 [expr {$x + 0.105}] 8.0

# Dummies hold A and DIR at VDD, and B and DIRB at VSS, so that the forward inverter
# drives B to its own tie and the reverse one is off. They add no load to DIR and DIRB.
foreach index [list 0 $last] {
    set x [expr {$index * $width}]
    via [expr {$x + 0.22}] $vdd_y
    rect m2 [expr {$x + 1.435}] $vdd_y [expr {$x + 1.645}] 6.245
    via [expr {$x + 0.6}] 0.765 3
    via [expr {$x + 0.6}] $vdd_y 3
    rect m3 [expr {$x + 0.495}] 0.765 [expr {$x + 0.705}] $vdd_y
    rect m1 [expr {$x + $width - 0.3}] $vss_y [expr {$x + $width - 0.14}] 4.86
    rect m2 [expr {$x + 0.97}] 4.61 [expr {$x + 1.845}] 4.82
    via [expr {$x + 1.74}] 4.715
    rect m1 [expr {$x + $width - 0.3}] 7.19 [expr {$x + $width - 0.14}] $height
    rect m1 [expr {$x + $width - 0.5}] 9.975 [expr {$x + $width - 0.14}] 10.415
}

# The two VSS rails meet at both ends of the row.
set end [expr {($cells + 3) * $width}]
foreach x [list -0.4 [expr {$end + 0.24}]] {
    rect m1 $x [expr {$vss_y - 0.2}] [expr {$x + 0.16}] [expr {$height + 0.2}]
}
rect m1 -0.4 [expr {$vss_y - 0.2}] 0 [expr {$vss_y + 0.2}]
rect m1 -0.4 [expr {$height - 0.2}] 0 [expr {$height + 0.2}]
rect m1 $end [expr {$vss_y - 0.2}] [expr {$end + 0.4}] [expr {$vss_y + 0.2}]
rect m1 $end [expr {$height - 0.2}] [expr {$end + 0.4}] [expr {$height + 0.2}]

# ports, on metal in the top cell
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
pin START m1 [expr {$width + 0.22}] 5.0 1
pin FAR m1 [expr {($cells + 1) * $width}] 2.41 2
pin DIR m2 [expr {$width + 0.42}] 0.765 3
pin DIRB m2 [expr {$width + 0.62}] 4.715 4
pin VDD m2 [expr {$end / 2}] $vdd_y 5
pin VSS m1 [expr {$end / 2}] $vss_y 6

save hs_delay_line

# Magic's own rules, as a first look; the kit's KLayout deck is the sign-off
drc on
select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"

gds write $out
quit -noprompt
