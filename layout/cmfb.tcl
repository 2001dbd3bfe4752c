# ----------------------------------------------------------------------------
# cmfb.tcl : switched-capacitor CMFB, mirrored about its centre line
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# From the bottom: VDDA tap rail, PMOS gate buses, PMOS row, six net tracks,
# NMOS row, NMOS gate buses, VSSA tap rail, then the MIM row. The P side
# lies at negative x and the N side is its mirror image.

set unit_half    4.43
set unit_gap     1.5
set unit_height  7.4
set edge         [expr {6 * $unit_half + 2.5 * $unit_gap}]

set vdda_rail    {0.2 0.8}
set cm1b_bus     {1.2 1.5}
set cm2b_bus     {1.8 2.1}
set pmos_y       3.0
set track_base   3.55
set track_pitch  0.7
set nmos_y       7.9
set cm2_bus      {8.8 9.1}
set cm1_bus      {9.4 9.7}
set vssa_rail    {10.1 10.7}
set cap_bottom   12.0

# Pads that take a top plate from metal4 to metal3 sit 1.4 um below the MIM
# row, because capm.11 keeps foreign metal3 1.34 um from every MIM edge.
set pad_low      [expr {$cap_bottom - 1.7}]
set pad_high     [expr {$cap_bottom - 1.2}]

# track of each net, counted from the PMOS row
set track {VCM 0 VBCM 1 OUT 2 A 3 B 4 CMC 5}

# Switch columns on the N side, nearest the centre first: x, inner net,
# outer net, NMOS gate, PMOS gate. The P side takes the same list at -x.
set columns {
    {1.2 CMC B   CM2 CM2B}
    {2.8 A   OUT CM2 CM2B}
    {4.4 B   VBCM CM1 CM1B}
    {6.0 A   VCM CM1 CM1B}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

proc instance {cell x y {flip ""}} {
    getcell $cell {*}$flip child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# net name on one side
proc side_net {net side} {
    if {$net in {A B OUT}} {
        return $net[expr {$side > 0 ? "N" : "P"}]
    }
    return $net
}

proc track_y {net} {
    global track track_base track_pitch
    set index [dict get $track $net]
    return [list [expr {$track_base + $index * $track_pitch}] \
                 [expr {$track_base + $index * $track_pitch + 0.3}]]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

load cmfb
snap internal
drc off

set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1]
set mim  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
set sense [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
load cmfb

# ----------------------------------------------------------------------------
# Switch columns
# ----------------------------------------------------------------------------
# The generators put the channel 0.155 um below the NMOS origin and 0.18 um
# above the PMOS origin, with the gate contact on the far side.

foreach side {-1 1} {
    foreach column $columns {
        lassign $column x inner outer ngate pgate
        set xc [expr {$side * $x}]
        instance $nmos $xc [expr {$nmos_y + 0.155}]
        instance $pmos $xc [expr {$pmos_y - 0.18}]

        # source and drain straps, inner first
        foreach net [list $inner $outer] offset [list [expr {-$side * 0.22}] [expr {$side * 0.22}]] {
            set xs [expr {$xc + $offset}]
            rect m1 [expr {$xs - 0.115}] [expr {$pmos_y - 0.25}] [expr {$xs + 0.115}] [expr {$nmos_y + 0.25}]
            lassign [track_y $net] y1 y2
            rect m1   [expr {$xs - 0.13}] [expr {$y1 - 0.04}] [expr {$xs + 0.13}] [expr {$y2 + 0.04}]
            rect via1 [expr {$xs - 0.13}] [expr {$y1 + 0.02}] [expr {$xs + 0.13}] [expr {$y2 - 0.02}]
        }

        # gate stubs to their buses
        lassign [set [string tolower $ngate]_bus] y1 y2
        rect m1 [expr {$xc - 0.145}] [expr {$nmos_y + 0.41}] [expr {$xc + 0.145}] [expr {$y2 + 0.05}]
        rect via1 [expr {$xc - 0.13}] [expr {$y1 + 0.02}] [expr {$xc + 0.13}] [expr {$y2 - 0.02}]
        lassign [set [string tolower $pgate]_bus] y1 y2
        rect m1 [expr {$xc - 0.145}] [expr {$y1 - 0.05}] [expr {$xc + 0.145}] [expr {$pmos_y - 0.455}]
        rect via1 [expr {$xc - 0.13}] [expr {$y1 + 0.02}] [expr {$xc + 0.13}] [expr {$y2 - 0.02}]
    }
}

# ----------------------------------------------------------------------------
# Rails, buses and wells
# ----------------------------------------------------------------------------

set left  [expr {-$edge}]
set right $edge

lassign $vdda_rail y1 y2
rect nwell $left [expr {$y1 - 0.3}] $right [expr {$pmos_y + 0.7}]
rect m1    $left $y1 $right $y2
rect nsd   [expr {$left + 0.3}] [expr {$y1 + 0.05}] [expr {$right - 0.3}] [expr {$y2 - 0.05}]
rect li    [expr {$left + 0.3}] [expr {$y1 + 0.05}] [expr {$right - 0.3}] [expr {$y2 - 0.05}]
rect nsc   [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]
rect mcon  [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]
pin VDDA m1 $left $y1 [expr {$left + 1.0}] $y2

lassign $vssa_rail y1 y2
rect m1    $left $y1 $right $y2
rect psd   [expr {$left + 0.3}] [expr {$y1 + 0.05}] [expr {$right - 0.3}] [expr {$y2 - 0.05}]
rect li    [expr {$left + 0.3}] [expr {$y1 + 0.05}] [expr {$right - 0.3}] [expr {$y2 - 0.05}]
rect psc   [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]
rect mcon  [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]
pin VSSA m1 $left $y1 [expr {$left + 1.0}] $y2

foreach net {CM1 CM2 CM1B CM2B} {
    lassign [set [string tolower $net]_bus] y1 y2
    rect m2 $left $y1 $right $y2
    pin $net m2 $left $y1 [expr {$left + 1.0}] $y2
}

foreach net {VCM VBCM} {
    lassign [track_y $net] y1 y2
    rect m2 $left $y1 $right $y2
    pin $net m2 $left $y1 [expr {$left + 1.0}] $y2
}

# ----------------------------------------------------------------------------
# MIM row
# ----------------------------------------------------------------------------
# Dummy, refresh and sense unit on each side, the N side flipped so that the
# bottom-plate contact of each unit faces the centre. CS1 and CS2 share one
# metal3 plate, which keeps CMC to a single short drop. The 6 x 6 um sense
# units keep the outer edge and the bottom of a 7 x 7 um slot, so the OUT
# drops still land on their top plates.

set pitch [expr {2 * $unit_half + $unit_gap}]
set unit_y [expr {$cap_bottom + $unit_height / 2}]
set sense_half   3.93
set sense_height 6.4
foreach side {-1 1} {
    set flip [expr {$side > 0 ? "h" : ""}]
    set xc [expr {$side * ($unit_gap / 2 + 2 * $unit_half - $sense_half)}]
    instance $sense $xc [expr {$cap_bottom + $sense_height / 2}] $flip
    foreach slot {1 2} {
        set xc [expr {$side * ($unit_gap / 2 + $unit_half + $slot * $pitch)}]
        instance $mim $xc $unit_y $flip
    }
}
set bridge [expr {$unit_gap / 2 + 2 * $unit_half - 2 * $sense_half + 0.01}]
rect m3 [expr {-$bridge}] $cap_bottom $bridge [expr {$cap_bottom + $sense_height}]

# ----------------------------------------------------------------------------
# Plate drops
# ----------------------------------------------------------------------------

# absolute x of a span given as distances from the centre line
proc span {side near far} {
    return [lsort -real [list [expr {$side * $near}] [expr {$side * $far}]]]
}

proc top_drop {net x1 x2} {
    global pad_low pad_high cap_bottom
    lassign [track_y $net] y1 y2
    rect m4   $x1 $pad_low $x2 [expr {$cap_bottom + 1.0}]
    rect via3 [expr {$x1 + 0.1}] [expr {$pad_low + 0.05}] [expr {$x2 - 0.1}] [expr {$pad_high - 0.05}]
    rect m3   $x1 [expr {$y1 - 0.1}] $x2 $pad_high
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.01}] [expr {$x2 - 0.1}] [expr {$y2 - 0.01}]
}

proc bottom_drop {net x1 x2} {
    global cap_bottom
    lassign [track_y $net] y1 y2
    rect m3   $x1 [expr {$y1 - 0.1}] $x2 [expr {$cap_bottom + 0.5}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.01}] [expr {$x2 - 0.1}] [expr {$y2 - 0.01}]
}

# kind, net, drop span and the inner end of its track segment
set drops {
    {top    OUT 8.0   8.6  2.85}
    {top    A   13.3  13.9 2.35}
    {bottom B   11.11 11.7 1.2}
}
foreach side {-1 1} {
    foreach drop $drops {
        lassign $drop kind net near far start
        lassign [span $side $near $far] x1 x2
        ${kind}_drop $net $x1 $x2
        lassign [track_y $net] y1 y2
        lassign [span $side $start $far] x1 x2
        rect m2 $x1 $y1 $x2 $y2
    }
    lassign [span $side 8.0 8.6] x1 x2
    pin [side_net OUT $side] m4 $x1 $pad_high $x2 [expr {$cap_bottom - 0.2}]
}

lassign [track_y CMC] y1 y2
bottom_drop CMC -0.3 0.3
rect m2 -1.25 $y1 1.25 $y2
pin CMC m3 -0.3 [expr {$y2 + 0.2}] 0.3 [expr {$y2 + 1.0}]

# Dummies tie both plates to VSSA, so LVS drops them as shorted devices.
lassign $vssa_rail y1 y2
foreach side {-1 1} {
    lassign [span $side 27.0 30.0] x1 x2
    rect m3 $x1 $y1 $x2 [expr {$cap_bottom + 0.5}]
    lassign [span $side 28.4 29.0] x1 x2
    rect m4 $x1 $pad_low $x2 [expr {$cap_bottom + 1.0}]
    lassign [span $side 28.5 28.9] x1 x2
    rect via3 $x1 [expr {$pad_low + 0.05}] $x2 [expr {$pad_high - 0.05}]
    lassign [span $side 27.1 28.3] x1 x2
    rect m2 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    lassign [span $side 27.2 27.6] x1 x2
    rect via2 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    lassign [span $side 27.8 28.2] x1 x2
    rect via1 $x1 [expr {$y1 + 0.15}] $x2 [expr {$y2 - 0.15}]
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

write_checked cmfb
quit -noprompt
