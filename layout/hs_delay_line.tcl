# hs_delay_line: 36 delay cells, the far-end cell and a dummy at each end, in one row

# make layout runs this in Magic's batch mode with the kit's magicrc, and the last argument names
# the GDS to write. Lengths are in um. The cell is mirror-symmetric about its center, so that the
# forward and reverse inverters and their inner nodes see the same wiring, and every cell is
# placed in the same orientation.

set out [lindex $argv end]
set cells 36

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

proc place {cell name x y {flip ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $flip child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# Devices from the kit's generators

# Gate contacts face the space between the rows, and the generators draw no vias. An NMOS
# channel center sits 0.095 um below its cell's origin, a PMOS one 0.095 um above.
load hs_delay_devices -silent
set devices {
    data_n   sg13_lv_nmos 0.3  0.5  1 0
    enable_n sg13_lv_nmos 0.45 0.13 1 0
    data_p   sg13_lv_pmos 0.75 0.24 0 1
    enable_p sg13_lv_pmos 0.68 0.13 0 1
}
foreach {kind type w l top bottom} $devices {
    box 0 0 0 0
    magic::gencell sg13g2::$type $kind w $w l $l nf 1 m 1 guard 0 topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0
    select cell $kind
    set def($kind) [instance list celldef $kind]
    select clear
}

# Cell

set width 4.66
set vss_y 0.0
set n_bottom 0.5
set track_b 1.4
set track_dirb 1.82
set track_dir 2.24
set track_a 2.66
set dirb_strap 0.72
set dir_strap 3.68
set p_bottom 3.3
set vdd_y 4.55

load hs_delay_cell -silent

# Drains A (left) and B (right) at the cell edges, the enables between them. Each
# stack's inner node is jumpered on Metal1 at contact height.
set n_origin [expr {$n_bottom + 0.095}]
place $def(data_n)   XNR1 0.74 [expr {$n_origin + 0.15}]
place $def(enable_n) XNR2 2.075 [expr {$n_origin + 0.225}]
place $def(enable_n) XNF2 2.585 [expr {$n_origin + 0.225}] h
place $def(data_n)   XNF1 3.92 [expr {$n_origin + 0.15}] h

set p_origin [expr {$p_bottom - 0.095}]
place $def(data_p)   XPR1 0.61 [expr {$p_origin + 0.375}]
place $def(enable_p) XPR2 1.685 [expr {$p_origin + 0.34}]
place $def(enable_p) XPF2 2.975 [expr {$p_origin + 0.34}] h
place $def(data_p)   XPF1 4.05 [expr {$p_origin + 0.375}] h

# rails and taps
rect m1 0 [expr {$vss_y - 0.2}] $width [expr {$vss_y + 0.2}]
rect m1 0 [expr {$vdd_y - 0.2}] $width [expr {$vdd_y + 0.2}]
rect psd 0.3 [expr {$vss_y - 0.15}] [expr {$width - 0.3}] [expr {$vss_y + 0.15}]
rect psc 0.4 [expr {$vss_y - 0.08}] [expr {$width - 0.4}] [expr {$vss_y + 0.08}]
rect nsd 0.3 [expr {$vdd_y - 0.15}] [expr {$width - 0.3}] [expr {$vdd_y + 0.15}]
rect nsc 0.4 [expr {$vdd_y - 0.08}] [expr {$width - 0.4}] [expr {$vdd_y + 0.08}]
rect nwell -0.16 [expr {$p_bottom - 0.31}] [expr {$width + 0.16}] [expr {$vdd_y + 0.45}]

# sources to the rails
rect m1 2.2 [expr {$vss_y - 0.2}] 2.46 [expr {$n_bottom + 0.38}]
rect m1 1.81 [expr {$p_bottom + 0.07}] 2.07 $vdd_y
rect m1 2.59 [expr {$p_bottom + 0.07}] 2.85 $vdd_y

# inner nodes nr, nf, pr, pf
rect m1 1.05 [expr {$n_bottom + 0.07}] 1.95 [expr {$n_bottom + 0.23}]
rect m1 2.71 [expr {$n_bottom + 0.07}] 3.61 [expr {$n_bottom + 0.23}]
rect m1 0.79 [expr {$p_bottom + 0.07}] 1.56 [expr {$p_bottom + 0.61}]
rect m1 3.1 [expr {$p_bottom + 0.07}] 3.87 [expr {$p_bottom + 0.61}]

# A and B: drain straps at the edges and gate bars inside them
set n_contact [expr {$n_bottom + 0.07}]
set p_contact [expr {$p_bottom + 0.68}]
set n_pad [expr {$n_bottom + 0.44}]
set p_pad [expr {$p_bottom - 0.14}]
rect m1 0.14 $n_contact 0.3 $p_contact
rect m1 [expr {$width - 0.3}] $n_contact [expr {$width - 0.14}] $p_contact
rect m1 0.675 $n_pad 0.885 $p_pad
rect m1 [expr {$width - 0.885}] $n_pad [expr {$width - 0.675}] $p_pad

# A crosses to the forward gates on the top track and B to the reverse gates on the bottom one,
# with DIR and DIRB between them. Side by side, A and B of one cell coupled 1.6 fF of opposite
# swing into every line node.
via 0.22 $track_a
via 3.88 $track_a
rect m2 0.075 [expr {$track_a - 0.105}] 4.025 [expr {$track_a + 0.105}]
via 0.78 $track_b
via 4.44 $track_b
rect m2 0.635 [expr {$track_b - 0.105}] 4.585 [expr {$track_b + 0.105}]

# enable gates to DIR and DIRB
# DIRB leaves its PMOS gate sideways, away from DIR.
set n_enable_pad [expr {$n_bottom + 0.59}]
set p_enable_pad [expr {$p_bottom - 0.3}]
rect m1 1.605 $track_dir 1.765 $p_pad
rect m1 2.505 $n_enable_pad 2.665 $track_dir
rect m1 1.995 $n_enable_pad 2.155 $track_dirb
rect m1 2.895 $p_enable_pad 3.43 $p_pad
rect m1 3.27 $track_dirb 3.43 $p_pad
foreach {x y} [list 1.685 $track_dir 2.585 $track_dir 2.075 $track_dirb 3.35 $track_dirb] {
    via $x $y
}
rect m2 1.54 [expr {$track_dir - 0.105}] 2.73 [expr {$track_dir + 0.105}]
rect m2 1.93 [expr {$track_dirb - 0.105}] 3.495 [expr {$track_dirb + 0.105}]

# The DIR and DIRB straps, which the line draws, run on Metal3 over the PMOS and NMOS rows.
# On Metal2 side by side they coupled 67 fF of opposite swing.
via 2.135 $track_dir 3
rect m3 2.03 $track_dir 2.24 [expr {$dir_strap + 0.105}]
via 3.0 $track_dirb 3
rect m3 2.895 [expr {$dirb_strap - 0.105}] 3.105 $track_dirb

save hs_delay_cell

# Line

# Dummy, the cells of the line, the far-end cell, dummy. A cell's B meets the next one's A on a
# Metal1 jumper, which the dummies do not get.
load hs_delay_line -silent
set last [expr {$cells + 2}]
for {set index 0} {$index <= $last} {incr index} {
    set name [expr {$index == 0 || $index == $last ? "XD$index" : "X$index"}]
    place hs_delay_cell $name [expr {$index * $width}] 0
}
for {set index 1} {$index <= $cells} {incr index} {
    set x [expr {($index + 1) * $width}]
    rect m1 [expr {$x - 0.325}] [expr {$track_b - 0.145}] [expr {$x + 0.325}] [expr {$track_a + 0.145}]
}

# DIR and DIRB straps over the line and its far-end cell
set left $width
set right [expr {($cells + 2) * $width}]
rect m3 $left [expr {$dir_strap - 0.105}] $right [expr {$dir_strap + 0.105}]
rect m3 $left [expr {$dirb_strap - 0.105}] $right [expr {$dirb_strap + 0.105}]

# far end: B of the far-end cell to VDD
set x [expr {$right - 0.3}]
rect m1 $x $p_contact [expr {$x + 0.16}] $vdd_y

# Dummies hold A and DIR at VDD, and B and DIRB at VSS, so that the forward inverter
# drives B to its own tie and the reverse one is off. They add no load to DIR and DIRB.
foreach index [list 0 $last] {
    set x [expr {$index * $width}]
    rect m1 [expr {$x + 0.14}] $p_contact [expr {$x + 0.3}] $vdd_y
    rect m1 [expr {$x + $width - 0.3}] $vss_y [expr {$x + $width - 0.14}] $n_contact
    rect m3 [expr {$x + 2.03}] $dir_strap [expr {$x + 2.24}] $vdd_y
    rect m3 [expr {$x + 2.895}] $vss_y [expr {$x + 3.105}] $dirb_strap
    foreach {tie y} [list 2.135 $vdd_y 3.0 $vss_y] {
        rect m2 [expr {$x + $tie - 0.35}] [expr {$y - 0.105}] [expr {$x + $tie + 0.35}] [expr {$y + 0.105}]
        via [expr {$x + $tie}] $y 3
        via [expr {$x + $tie}] $y
    }
}

# ports, on metal in the top cell
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
set end [expr {($cells + 3) * $width}]
pin START m1 [expr {$width + 0.22}] 2.2 1
pin FAR m1 [expr {($cells + 1) * $width}] 2.2 2
pin DIR m3 [expr {$width + 0.3}] $dir_strap 3
pin DIRB m3 [expr {$width + 0.3}] $dirb_strap 4
pin VDD m1 [expr {$end / 2}] $vdd_y 5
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
