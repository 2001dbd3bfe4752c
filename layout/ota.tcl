# ----------------------------------------------------------------------------
# ota.tcl : layout of the folded-cascode OTA
# ----------------------------------------------------------------------------

drc off
snap internal
load ota
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set grid        0.005
set polyContact 0.32
set trackHalf   0.15
set trackPitch  0.5
set rowGap      1.0
set segmentGap  1.0
set tapHeight   0.6

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc snapUm {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapUm $x1]um [snapUm $y1]um [snapUm $x2]um [snapUm $y2]um
    paint $layer
}

proc via1At {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2At {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ----------------------------------------------------------------------------
# Sequences of fingers
# ----------------------------------------------------------------------------
# A sequence alternates contact nets and gate nets. A gate net "=" is a
# dummy tied to its outer contact, and a suffix "/b" puts the gate contact
# below the diffusion.

# two-finger units sharing the source between neighbours
proc units {source pattern unitMap {dummies 0}} {
    set sequence [list $source]
    if {$dummies} {lappend sequence = $source}
    foreach symbol $pattern {
        lassign [dict get $unitMap $symbol] gate drain
        lappend sequence $gate $drain $gate $source
    }
    if {$dummies} {lappend sequence = $source}
    return $sequence
}

proc repeatFingers {first gate second count} {
    set sequence [list $first]
    for {set finger 0} {$finger < $count} {incr finger} {
        if {$finger % 2 == 0} {
            lappend sequence $gate $second
        } else {
            lappend sequence $gate $first
        }
    }
    return $sequence
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each row is {kind anchor trackOrder segments}; "FP|FN" shares one track
# height between the two halves. A segment is
# {tag w l sequence}. The anchor puts the centre of a segment ("seg N"),
# of the gap after a segment ("gap N") or of the whole row ("all") at x = 0.

set xmpUnits   {A {VBP FP} B {VBP FN}}
set inputUnits {A {INP FN} B {INN/b FP}}
set sinkUnits  {A {VBCM SP} B {VBCM SN}}
set tailUnits  {T {IBIAS TAIL} M {IBIAS NB1} R {IBIAS NB4} X {IBIAS VBPC}}

set sourceA {A A A A A A B B B B B B}
set sourceB {B B B B B B A A A A A A}
set tailHalf {T M T T T R T M T T M T}
set tailPattern [concat $tailHalf X [lreverse $tailHalf]]

# two spare dummy fingers at each end keep the row length of a 64 um MB1
set tailRow [concat {VSSA = VSSA =} [units VSSA $tailPattern $tailUnits 1] {= VSSA = VSSA}]

set biasP [concat [repeatFingers VDDA VBP NP1 6] \
                  [lrange [repeatFingers VDDA VBP RF 13] 1 end]]

# folding sources, dummies on VDDA
set rows {}
lappend rows [list tap VDDA]
lappend rows [list p all {FP VDDA FN} \
    [list [list xmpA 4 6 [units VDDA $sourceA $xmpUnits 1]]]]
lappend rows [list p all {FN VDDA FP} \
    [list [list xmpB 4 6 [units VDDA $sourceB $xmpUnits 1]]]]
lappend rows [list tap VDDA]
lappend rows [list p all {FP VDDA FN} \
    [list [list xmpB 4 6 [units VDDA $sourceB $xmpUnits 1]]]]
lappend rows [list p all {FN VDDA FP} \
    [list [list xmpA 4 6 [units VDDA $sourceA $xmpUnits 1]]]]
# bias sources and cascodes
lappend rows [list p all {VDDA NP1 RF VBNC} [list \
    [list mb5mr1 4 6 $biasP] \
    [list mb7    4 6 [repeatFingers VDDA VBP VBNC 3]]]]
lappend rows [list p {gap 2} {VDDA FP|FN OUTP|OUTN NP1 VBP PB12 RF VBCM VBPC} [list \
    [list mb6   2 0.75 [repeatFingers NP1 VBPC VBP 8]] \
    [list mr4   2 0.5  [repeatFingers RF VBPC VBCM 2]] \
    [list mpc1  2 0.5  [repeatFingers FP VBPC OUTP 8]] \
    [list mpc2  2 0.5  [repeatFingers FN VBPC OUTN 8]] \
    [list mb13  2 0.75 [repeatFingers PB12 VBPC VBPC 4]] \
    [list mb12  1.75 6 [repeatFingers VDDA VBPC PB12 1]]]]
lappend rows [list tap VDDA]
lappend rows [list tap VSSA]
# nMOS cascodes and bias
lappend rows [list n {gap 2} {NB1 SP|SN OUTP|OUTN IBIAS RS RF VSSA NB8 VBNC VBCM RN NB4 VBP} [list \
    [list mb2   2 0.75 [repeatFingers NB1 VBNC IBIAS 16]] \
    [list mr3   2 1    [repeatFingers RS VBNC RF 4]] \
    [list mnc1  2 1    [repeatFingers SP VBNC OUTP 16]] \
    [list mnc2  2 1    [repeatFingers SN VBNC OUTN 16]] \
    [list mb8   2 0.75 [repeatFingers NB8 VBNC VBNC 4]] \
    [list mb9   0.5 6  [repeatFingers VSSA VBNC NB8 1]] \
    [list mr5   2 1    [repeatFingers RN VBNC VBCM 4]] \
    [list mb4   2 0.75 [repeatFingers NB4 VDDA VBP 4]]]]
# input pair, dummies on TAIL
lappend rows [list n all {FN TAIL FP} \
    [list [list pair 12 1.25 [units TAIL {A B B A A B B A} $inputUnits 1]]]]
lappend rows [list tap VSSA]
# sinks, dummies on VSSA, and on SP and SN beside MN3 and MN4
lappend rows [list n {seg 1} {SP VSSA SN} [list \
    [list sinkL 4 9 [units VSSA {A B B A} $sinkUnits 1]] \
    [list sinkC 4 9 {SP = SP CMC/b VSSA CMC/b SN CMC/b VSSA CMC/b SP CMC/b VSSA CMC/b SN = SN}] \
    [list sinkR 4 9 [units VSSA {A B B A} $sinkUnits 1]]]]
# tail and IBIAS mirror, dummies on VSSA
lappend rows [list n {seg 1} {VSSA TAIL NB1 NB4 VBPC RS RN} [list \
    [list mr2a  2.125 3 [repeatFingers VSSA IBIAS RS 4]] \
    [list tail1 2 3 $tailRow] \
    [list mr6   4 9 [repeatFingers VSSA VBCM RN 3]]]]
lappend rows [list n {seg 1} {VSSA TAIL NB1 NB4 VBPC RS} [list \
    [list mr2b  2.125 3 [repeatFingers VSSA IBIAS RS 4]] \
    [list tail2 2 3 $tailRow]]]
lappend rows [list tap VSSA]

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------
proc segmentWidth {l sequence} {
    set gates [expr {([llength $sequence] - 1) / 2}]
    return [expr {$gates * ($l + 0.29) + 0.29}]
}

# x of the first contact centre of every segment, per row
set segmentX {}
set halfWidth 0
set rowIndex 0
foreach row $rows {
    if {[lindex $row 0] eq "tap"} {
        dict set segmentX $rowIndex {}
        incr rowIndex
        continue
    }
    lassign $row kind anchor order segments
    set x 0.0
    set starts {}
    set ends {}
    foreach segment $segments {
        lassign $segment tag w l sequence
        set width [segmentWidth $l $sequence]
        lappend starts $x
        lappend ends [expr {$x + $width}]
        set x [expr {$x + $width + $segmentGap}]
    }
    lassign $anchor mode index
    if {$mode eq "seg"} {
        set centre [expr {([lindex $starts $index] + [lindex $ends $index]) / 2.0}]
    } elseif {$mode eq "gap"} {
        set centre [expr {([lindex $ends $index] + [lindex $starts [expr {$index + 1}]]) / 2.0}]
    } else {
        set centre [expr {[lindex $ends end] / 2.0}]
    }
    set placed {}
    foreach start $starts end $ends {
        lappend placed [expr {$start - $centre + 0.145}]
        set halfWidth [expr {max($halfWidth, abs($start - $centre), abs($end - $centre))}]
    }
    dict set segmentX $rowIndex $placed
    incr rowIndex
}
set margin [expr {$halfWidth + 2.0}]
set edge   [expr {$margin + 2.0}]

# ----------------------------------------------------------------------------
# Devices, top row first
# ----------------------------------------------------------------------------
# Record of m2 tracks: {net row x1 x2 y1 y2 kind}, kind sd, gate or tap.
set tracks {}
set via1List {}
set segmentCentre {}
set rowTop {}
set rowBottom {}

proc gateSide {gate} {
    if {[string match */b $gate]} {return b}
    return t
}

proc gateNet {gate} {
    return [lindex [split $gate /] 0]
}

set y 0.0
set rowIndex 0
foreach row $rows {
    set kind [lindex $row 0]

    # tap row
    if {$kind eq "tap"} {
        set net [lindex $row 1]
        set bottom [expr {$y - $tapHeight}]
        set diffusion [expr {$net eq "VDDA" ? "nsd" : "psd"}]
        set contact   [expr {$net eq "VDDA" ? "nsc" : "psc"}]
        set x1 [expr {-$margin + 1.0}]
        set x2 [expr {$margin - 1.0}]
        set yc [expr {$bottom + $tapHeight / 2.0}]
        rect $diffusion $x1 $bottom $x2 $y
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect m1 [expr {$x1 + 0.14}] [expr {$yc - 0.16}] [expr {$x2 - 0.14}] [expr {$yc + 0.16}]
        for {set xv [expr {$x1 + 1.0}]} {$xv < $x2 - 0.5} {set xv [expr {$xv + 2.0}]} {
            lappend via1List [list $xv $yc]
        }
        lappend tracks [list $net $rowIndex [expr {-$edge}] $edge \
            [expr {$yc - $trackHalf}] [expr {$yc + $trackHalf}] tap]
        dict set rowTop $rowIndex $y
        dict set rowBottom $rowIndex $bottom
        set y [expr {$bottom - $rowGap}]

        # keep the p-taps and nMOS rows well clear of the n-well
        if {$rowIndex == 8} {set y [expr {$y - 2.0}]}
        incr rowIndex
        continue
    }

    lassign $row kind anchor order segments
    set diffusion [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set contact   [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set gateType  [expr {$kind eq "p" ? "pfet" : "nfet"}]

    # track heights: spread over the widest diffusion, below it if needed
    set wMax 0
    set wBottomGate 1e9
    foreach segment $segments {
        lassign $segment tag w l sequence
        set wMax [expr {max($wMax, $w)}]
        foreach {c g} [lrange $sequence 0 end-1] {
            if {[gateSide $g] eq "b"} {set wBottomGate [expr {min($wBottomGate, $w)}]}
        }
    }
    set ytop [expr {$y - 0.5}]
    set high [expr {$ytop - 0.18}]
    set count [llength $order]
    if {$wBottomGate < 1e9} {
        set low [expr {$ytop - $wBottomGate + 0.18}]
    } else {
        set low [expr {$ytop - $wMax + 0.16}]
    }
    set pitch $trackPitch
    if {$count > 1} {
        set pitch [expr {min(1.0, max($trackPitch, ($high - $low) / ($count - 1)))}]
        if {$wBottomGate < 1e9 && $high - ($count - 1) * $pitch < $low - 0.001} {
            error "row $rowIndex: tracks do not fit above the bottom gates"
        }
    }
    # centre the group where the diffusion leaves room, away from the gate track
    if {$count > 1 && $high - ($count - 1) * $pitch > $low} {
        set high [expr {$high - ($high - $low - ($count - 1) * $pitch) / 2.0}]
    }
    set trackY {}
    set index 0
    foreach entry $order {
        foreach net [split $entry |] {
            dict set trackY $net [expr {$high - $index * $pitch}]
        }
        incr index
    }
    set lowest [expr {$high - ($count - 1) * $pitch}]
    set stripeBottomRow [expr {$lowest - 0.16}]

    set netX {}
    set gateBars {}
    set segmentIndex 0
    foreach segment $segments {
        lassign $segment tag w l sequence
        set y0 [expr {$ytop - $w}]
        set yt [expr {$ytop + $polyContact}]
        set yb [expr {$y0 - $polyContact}]
        set xc [lindex [dict get $segmentX $rowIndex] $segmentIndex]
        set x0 $xc
        set stripeBottom [expr {min($y0, $stripeBottomRow)}]
        set gates [expr {([llength $sequence] - 1) / 2}]
        set xLast [expr {$x0 + $gates * ($l + 0.29)}]
        dict set segmentCentre $tag [expr {($x0 + $xLast) / 2.0}]

        rect $diffusion [expr {$x0 - 0.145}] $y0 [expr {$xLast + 0.145}] $ytop

        set contacts {}
        for {set k 0} {$k < [llength $sequence]} {incr k 2} {
            set net [lindex $sequence $k]
            set xk [expr {$x0 + ($k / 2) * ($l + 0.29)}]
            lappend contacts [list $net $xk]
            rect $contact [expr {$xk - 0.085}] [expr {$y0 + 0.06}] [expr {$xk + 0.085}] [expr {$ytop - 0.06}]
            rect li [expr {$xk - 0.085}] [expr {$y0 - 0.02}] [expr {$xk + 0.085}] [expr {$ytop + 0.02}]
            if {![dict exists $trackY $net]} {error "row $rowIndex: no track for $net"}
            set yv [dict get $trackY $net]
            lappend via1List [list $xk $yv]

            # metal 1 only where the via lands, to keep it off the gate edges
            if {$yv >= $y0 + 0.145} {
                rect mcon [expr {$xk - 0.085}] [expr {$yv - 0.085}] [expr {$xk + 0.085}] [expr {$yv + 0.085}]
                rect m1 [expr {$xk - 0.13}] [expr {$yv - 0.18}] [expr {$xk + 0.13}] [expr {$yv + 0.18}]
            } else {
                rect mcon [expr {$xk - 0.085}] [expr {$y0 + 0.06}] [expr {$xk + 0.085}] [expr {$y0 + 0.23}]
                rect m1 [expr {$xk - 0.13}] [expr {min($yv - 0.18, $y0)}] [expr {$xk + 0.13}] [expr {$y0 + 0.29}]
            }
            dict lappend netX $net $xk
        }

        for {set k 1} {$k < [llength $sequence]} {incr k 2} {
            set gate [lindex $sequence $k]
            set xg [expr {$x0 + ($k / 2) * ($l + 0.29) + 0.145}]
            set side [gateSide $gate]
            set net  [gateNet $gate]
            set yp [expr {$side eq "b" ? $yb : $yt}]
            if {$side eq "b"} {
                rect poly $xg [expr {$yb - 0.165}] [expr {$xg + $l}] [expr {$ytop + 0.13}]
            } else {
                rect poly $xg [expr {$y0 - 0.13}] [expr {$xg + $l}] [expr {$yt + 0.165}]
            }
            rect $gateType $xg $y0 [expr {$xg + $l}] $ytop
            rect pc [expr {$xg + 0.08}] [expr {$yp - 0.085}] [expr {$xg + $l - 0.08}] [expr {$yp + 0.085}]
            rect li $xg [expr {$yp - 0.085}] [expr {$xg + $l}] [expr {$yp + 0.085}]
            rect mcon [expr {$xg + 0.08}] [expr {$yp - 0.085}] [expr {$xg + $l - 0.08}] [expr {$yp + 0.085}]
            rect m1 $xg [expr {$yp - 0.16}] [expr {$xg + $l}] [expr {$yp + 0.16}]

            # dummy: gate strapped in m1 to the outer contact
            if {$net eq "="} {
                if {$k < [llength $sequence] / 2} {
                    set xo [expr {$xg - 0.145}]
                } else {
                    set xo [expr {$xg + $l + 0.145}]
                }
                rect mcon [expr {$xo - 0.085}] [expr {$ytop - 0.23}] [expr {$xo + 0.085}] [expr {$ytop - 0.06}]
                rect m1 [expr {$xo - 0.13}] $y0 [expr {$xo + 0.13}] [expr {$yp + 0.16}]
                set x1 [expr {min($xo - 0.13, $xg)}]
                set x2 [expr {max($xo + 0.13, $xg + $l)}]

                # neighbouring dummies share one strap, to keep m1 spacing
                if {$k > 1 && [lindex $sequence [expr {$k - 2}]] eq "="} {
                    set x1 [expr {min($x1, $xg - 0.3)}]
                }
                if {[lindex $sequence [expr {$k + 2}]] eq "="} {
                    set x2 [expr {max($x2, $xg + $l + 0.3)}]
                }
                rect m1 $x1 [expr {$yp - 0.16}] $x2 [expr {$yp + 0.16}]
                continue
            }

            set key [list $net $side]
            if {[dict exists $gateBars $key]} {
                lassign [dict get $gateBars $key] bx1 bx2 byp
                dict set gateBars $key [list [expr {min($bx1, $xg)}] [expr {max($bx2, $xg + $l)}] $yp]
            } else {
                dict set gateBars $key [list $xg [expr {$xg + $l}] $yp]
            }
            lappend via1List [list [expr {$xg + $l / 2.0}] $yp]
            dict lappend netX "gate:$net:$side" [expr {$xg + $l / 2.0}]
        }

        # gate bars of this segment, li and m1
        dict for {key bar} $gateBars {
            lassign $bar bx1 bx2 byp
            if {$bx1 >= $x0 - 0.01 && $bx2 <= $xLast + 0.01} {
                rect li $bx1 [expr {$byp - 0.085}] $bx2 [expr {$byp + 0.085}]
                rect m1 $bx1 [expr {$byp - 0.16}] $bx2 [expr {$byp + 0.16}]
            }
        }
        set gateBars {}
        incr segmentIndex
    }

    # m2 tracks of this row
    dict for {key xs} $netX {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[string match gate:* $key]} {
            lassign [split $key :] tagWord net side
            set yp [expr {$side eq "b" ? [expr {$ytop - $wBottomGate - $polyContact}] : [expr {$ytop + $polyContact}]}]
            lappend tracks [list $net $rowIndex $x1 $x2 [expr {$yp - $trackHalf}] [expr {$yp + $trackHalf}] gate]
        } else {
            set yc [dict get $trackY $key]
            lappend tracks [list $key $rowIndex $x1 $x2 [expr {$yc - $trackHalf}] [expr {$yc + $trackHalf}] sd]
        }
    }

    dict set rowTop $rowIndex $y
    if {$wBottomGate < 1e9} {
        set bottom [expr {$ytop - $wBottomGate - $polyContact - 0.2}]
    } else {
        set bottom [expr {min($stripeBottomRow, $ytop - $wMax - 0.2)}]
    }
    dict set rowBottom $rowIndex $bottom
    set y [expr {$bottom - $rowGap}]
    incr rowIndex
}

# ----------------------------------------------------------------------------
# Vertical trunks in m3
# ----------------------------------------------------------------------------
# {net x firstRow lastRow}; a row number is an index into the row list.
set trunks [list \
    [list FP    -6.0  1 11] [list FN     6.0  1 11] \
    [list OUTP  -4.5  7 10] [list OUTN   4.5  7 10] \
    [list SP    -3.0 10 13] [list SN     3.0 10 13] \
    [list TAIL   0.0 11 15] \
    [list INP   -1.5 11 11] [list INN    1.5 11 11] \
    [list VBP   -9.0  1 10] [list VBPC -10.5  7 15] \
    [list VBNC   9.0  6 10] [list VBCM  10.5  7 13] \
    [list RF   -12.0  6 10] [list NP1  -13.5  6  7] \
    [list IBIAS 12.0 10 15] [list NB1   13.5 10 15] \
    [list NB4   15.0 10 15] [list RS    16.5 10 15] \
    [list RN    18.0 10 14] [list CMC    7.5 13 13] \
    [list VBCM [dict get $segmentCentre mr6] 13 14] \
    [list VDDA [expr {-$margin + 0.5}] 0 8] \
    [list VDDA [expr {$margin - 0.5}]  0 8] \
    [list VDDA [dict get $segmentCentre mb4] 8 10] \
    [list VSSA [expr {-$margin + 0.5}] 9 16] \
    [list VSSA [expr {$margin - 0.5}]  9 16]]

set via2List {}
set trunkRects {}
foreach trunk $trunks {
    lassign $trunk net xt first last
    set ys {}
    set updated {}
    foreach track $tracks {
        lassign $track tnet trow x1 x2 y1 y2 tkind
        if {$tnet eq $net && $trow >= $first && $trow <= $last} {
            if {$xt - 0.5 < $x1} {set x1 [expr {$xt - 0.5}]}
            if {$xt + 0.5 > $x2} {set x2 [expr {$xt + 0.5}]}
            lappend ys [expr {($y1 + $y2) / 2.0}]
            lappend via2List [list $xt [expr {($y1 + $y2) / 2.0}]]
        }
        lappend updated [list $tnet $trow $x1 $x2 $y1 $y2 $tkind]
    }
    set tracks $updated
    if {[llength $ys] == 0} {error "trunk $net at $xt meets no track"}
    set ylo [expr {min([tcl::mathfunc::min {*}$ys] - 0.2, [tcl::mathfunc::max {*}$ys] - 2.0)}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    lappend trunkRects [list $net [expr {$xt - 0.2}] $ylo [expr {$xt + 0.2}] $yhi]
}

# ----------------------------------------------------------------------------
# Short checks on m2 and m3
# ----------------------------------------------------------------------------
proc apart {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax2 + $space <= $bx1 || $bx2 + $space <= $ax1 || \
                  $ay2 + $space <= $by1 || $by2 + $space <= $ay1}]
}

set count [llength $tracks]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $tracks $i] neti rowi x1 x2 y1 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $tracks $j] netj rowj u1 u2 v1 v2
        if {$neti ne $netj && ![apart [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2] 0.14]} {
            error "m2 tracks $neti and $netj touch in rows $rowi and $rowj"
        }
    }
}
set count [llength $trunkRects]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $trunkRects $i] neti x1 y1 x2 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $trunkRects $j] netj u1 v1 u2 v2
        if {$neti ne $netj && ![apart [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2] 0.3]} {
            error "m3 trunks $neti and $netj touch"
        }
    }
}

# ----------------------------------------------------------------------------
# Metal above the devices
# ----------------------------------------------------------------------------
foreach track $tracks {
    lassign $track net row x1 x2 y1 y2
    rect m2 $x1 $y1 $x2 $y2
}
foreach via $via1List {
    via1At {*}$via
}
foreach via $via2List {
    via2At {*}$via
}
foreach trunk $trunkRects {
    lassign $trunk net x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# N-well over the pMOS rows
# ----------------------------------------------------------------------------
rect nwell [expr {-$margin + 0.5}] [expr {[dict get $rowBottom 8] - 0.6}] \
           [expr {$margin - 0.5}] [expr {[dict get $rowTop 0] + 0.6}]

# ----------------------------------------------------------------------------
# Port labels on the trunks
# ----------------------------------------------------------------------------
foreach port {VDDA VSSA INP INN OUTP OUTN CMC VBCM IBIAS} {
    foreach trunk $trunkRects {
        lassign $trunk net x1 y1 x2 y2
        if {$net eq $port} {
            set ym [expr {($y1 + $y2) / 2.0}]
            box values [snapUm $x1]um [snapUm [expr {$ym - 0.2}]]um [snapUm $x2]um [snapUm [expr {$ym + 0.2}]]um
            label $port center metal3
            break
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "bounding box [box values]"
gds write ota
quit -noprompt
