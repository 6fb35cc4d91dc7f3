# DEVICE SIZES
# Each group follows spice/opal_core.spice. Transistor widths are per finger here,
# where the netlist gives the total.
set m1_w 1.5            ;# XM1A, XM1B
set m1_l 0.15
set m1_nf 64
set m1_unit_nf 16       ;# fingers in one common-centroid unit
set m1_rows 2
set m1_dummy_nf 2
set m1_gap 2.6          ;# between the centre columns, for G's strap

set m3_w 3              ;# XM3A, XM3B
set m3_l 0.15
set m3_nf 40

set m2_w 2.25           ;# XM2A, XM2B
set m2_l 0.25
set m2_nf 40

set rla_w 5.73          ;# XRLA
set rla_l 0.85
set rlb_w 5.73          ;# XRLB
set rlb_l 0.85

set rg2_w 0.35          ;# XRG2
set rg2_l 10
set rg2l_l 18           ;# XRG2L, 11 segments
set rg2l_n 11
set cg2_w 25            ;# XCG2
set cg2_l 25

set cc_w 30             ;# XCCA, XCCB
set cc_l 30

set bank_unit 2         ;# XCn_m, one MIM unit w = l
set bank_units {1 2 4 8}
set sw_w 2              ;# XS0 to XS3
set sw_l 0.15
set sw_nf {2 4 8 16}
set bank_rows 4         ;# units in a full bank column
set cf_w 4.6            ;# XCF, re-centred from 4.5 to 7 after extraction
set cf_l 4.6
set cxb_w 8.8           ;# XCXB
set cxb_l 8.8

set cdp_w 3.6           ;# XCDP
set rda_w 0.35          ;# XRDA
set rda_l 9
set cdg_w 5.94          ;# XCDG
set rdg_w 0.69          ;# XRDG
set rdg_l 9
set cgg_w 2             ;# XCGG

set rb_w 0.35           ;# XRB0 to XRB3, 9 segments each
set rb_l 24.22
set rb_n 9
set rbh_l 21.565        ;# XRBH, 3 segments
set rbh_n 3
set rbl_l 14.265        ;# XRBL, 3 segments
set rbl_n 3

# WIRING
set s_h 3.0               ;# SA and SB buses
set s_gap 1.4
set t_h 1.2             ;# YA and YB tracks
set c_h 2.4             ;# plates between the cascodes
set rail_h 4.0            ;# VSS rail
set nt_w 4.0              ;# NT bus

set gds_file build/gds/opal_core.gds
set lef_file build/gds/opal_core.lef

# HELPERS
drc off
units microns
cellname create opal_core
load opal_core

proc g {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] \
        [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Vias from metal lo to metal hi (0 is li), each cut box w by h with pads around it
proc via {lo hi x y {w 0.4} {h 0.4}} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set level $lo} {$level < $hi} {incr level} {
        crect [lindex $metals $level] $x $y [expr {$w + 0.2}] [expr {$h + 0.2}]
        crect [lindex $metals [expr {$level + 1}]] $x $y [expr {$w + 0.2}] [expr {$h + 0.2}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        crect [lindex $cuts $level] $x $y $w $h
    }
}

# Via on a source or drain finger, with the finger's metal 1 carried past both ends of the cut box
proc finger_via {x y h} {
    crect m1 $x $y 0.26 [expr {$h + 0.1}]
    crect via1 $x $y 0.26 $h
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# One generated cell for each set of parameters, with its half sizes
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        box values -1000 -1000 -1000 -1000
        magic::gencell sky130::$type scratch {*}$args
        select cell scratch
        set bounds [box values]
        set half_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
        set half_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
        set devices($key) [list [instance list celldef scratch] $half_x $half_y]
        delete
    }
    return $devices($key)
}

proc place {name cell x y {orient 0}} {
    box values 0 0 0 0
    set use [getcell [lindex $cell 0] $orient child 0 0 parent [g $x] [g $y]]
    select cell $use
    identify $name
    select clear
}

# finger pitch of the kit's MOS generator, which spaces gates shorter than 0.185 um as 0.185 um ones
proc pitch {l} {
    return [expr {2 * ceil(max($l, 0.185) * 100 - 1e-6) / 200.0 + 0.29}]
}

proc resistor {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# Series chain of n equal res_high_po segments (n odd) whose ring top is at y_top. The top terminal
# is on the right segment and the bottom one on the left, or the other way round when flipped.
set res_pitch 0.83          ;# the generator's segment pitch at w = 0.35
proc chain {name w l n x y_top {flip 0}} {
    global res_pitch implant
    set cell [device [resistor $w] w $w l $l nx $n]
    set y [expr {$y_top - [lindex $cell 2] + $implant}]
    place $name $cell $x $y
    set head [expr {$l / 2.0 + 1.0}]
    set dir [expr {$flip ? -1 : 1}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set x0 [expr {$x + $dir * ($k - ($n - 1) / 2.0) * $res_pitch}]
        set x1 [expr {$x0 + $dir * $res_pitch}]
        set yb [expr {$k % 2 ? $y - $head : $y + $head}]
        rect m1 [expr {min($x0, $x1) - 0.125}] [expr {$yb - 0.5}] [expr {max($x0, $x1) + 0.125}] [expr {$yb + 0.5}]
    }
    set half [expr {($n - 1) / 2.0 * $res_pitch}]
    return [list [expr {$x + $dir * $half}] [expr {$y + $head}] [expr {$x - $dir * $half}] [expr {$y - $head}]]
}

# A generated MOS or resistor reaches 0.125 um of implant past its guard ring, which is 0.17 um wide.
set implant 0.125
set ring 0.17

# INPUT PAIR
# Two rows of ABBA columns, each column one side in both rows. The rows face each other across the
# source channel, sources running in to it and drains out to a channel above and below.
set p1 [pitch $m1_l]
set unit [device sky130_fd_pr__nfet_01v8 w $m1_w l $m1_l nf $m1_unit_nf]
set dummy [device sky130_fd_pr__nfet_01v8 w $m1_w l $m1_l nf $m1_dummy_nf]
set ring_unit [expr {[lindex $unit 1] - $implant}]
set ring_dummy [expr {[lindex $dummy 1] - $implant}]
set ring1_y [expr {[lindex $unit 2] - $implant}]
set unit_pitch [expr {2 * $ring_unit - $ring}]
set columns [expr {2 * $m1_nf / $m1_unit_nf / $m1_rows}]
if {$columns % 4} {error "M1 needs columns in fours for ABBA"}
set pattern [string repeat ABBA [expr {$columns / 4}]]
set half1 [expr {$m1_w / 2.0}]
set via1_h [expr {$m1_w - 0.3}]

# source channel: SA above SB, with G's pad between them
set s_y(SA) [expr {($s_gap + $s_h) / 2.0}]
set s_y(SB) [expr {-$s_y(SA)}]
set row_y [expr {$s_gap / 2.0 + $s_h + 0.4 + $ring1_y}]
# drain channels: YB nearer the top row and YA nearer the bottom row
set t_pitch [expr {$t_h + 0.6}]
set d_y(top,YB) [expr {$row_y + $ring1_y + 0.4 + $t_h / 2.0}]
set d_y(top,YA) [expr {$d_y(top,YB) + $t_pitch}]
set d_y(bottom,YA) [expr {-$d_y(top,YB)}]
set d_y(bottom,YB) [expr {-$d_y(top,YA)}]

for {set i 0} {$i < $columns} {incr i} {
    set x [expr {($i - ($columns - 1) / 2.0) * $unit_pitch + ($i < $columns / 2 ? -1 : 1) * $m1_gap / 2.0}]
    set side [string index $pattern $i]
    foreach row {bottom top} sign {-1 1} {
        place m1[string tolower $side]_${row}_$i $unit $x [expr {$sign * $row_y}]
    }
    lappend unit_x $x
    lappend unit_side $side
}
set x_last [lindex $unit_x end]
set x_dummy [expr {$x_last + $ring_unit + $ring_dummy - $ring}]
set array_edge [expr {$x_dummy + $ring_dummy}]
foreach row {bottom top} sign {-1 1} {
    set y [expr {$sign * $row_y}]
    place m1_dummy_left_$row $dummy [expr {-$x_dummy}] $y
    place m1_dummy_right_$row $dummy $x_dummy $y

    # dummy terminals on the outer guard ring
    foreach side {-1 1} {
        set inner [expr {$side * ($x_last + $ring_unit - $ring / 2.0 + 0.3)}]
        set outer [expr {$side * ($array_edge + 0.06)}]
        rect m1 $inner [expr {$y - $ring1_y}] $outer [expr {$y + $ring1_y}]
        crect mcon [expr {$side * ($array_edge - $ring / 2.0)}] $y $ring [expr {2 * $half1}]
    }
}

# source and drain strips in metal 2, each source strip running from one row to the other
foreach x $unit_x side $unit_side {
    for {set j 0} {$j <= $m1_unit_nf} {incr j} {
        set xf [expr {$x + ($j - $m1_unit_nf / 2.0) * $p1}]
        foreach row {bottom top} sign {-1 1} {
            finger_via $xf [expr {$sign * $row_y}] $via1_h
        }
        if {$j % 2 == 0} {
            rect m2 [expr {$xf - 0.15}] [expr {-$row_y - $via1_h / 2}] [expr {$xf + 0.15}] [expr {$row_y + $via1_h / 2}]
        } else {
            foreach row {bottom top} sign {-1 1} {
                set far [expr {$d_y($row,Y$side) + $sign * $t_h / 2.0}]
                rect m2 [expr {$xf - 0.15}] [expr {$sign * ($row_y - $via1_h / 2)}] [expr {$xf + 0.15}] $far
            }
        }
    }
    # a metal 2 plate under the column's own buses, with via2 on every strip
    set span [expr {$m1_unit_nf / 2.0 * $p1}]
    rect m2 [expr {$x - $span - 0.2}] [expr {$s_y(S$side) - $s_h / 2}] [expr {$x + $span + 0.2}] [expr {$s_y(S$side) + $s_h / 2}]
    for {set j 0} {$j <= $m1_unit_nf} {incr j 2} {
        crect via2 [expr {$x + ($j - $m1_unit_nf / 2.0) * $p1}] $s_y(S$side) 0.4 [expr {$s_h - 0.4}]
    }
    set span [expr {($m1_unit_nf / 2.0 - 1) * $p1}]
    foreach row {bottom top} {
        set y $d_y($row,Y$side)
        rect m2 [expr {$x - $span - 0.2}] [expr {$y - $t_h / 2}] [expr {$x + $span + 0.2}] [expr {$y + $t_h / 2}]
        for {set j 1} {$j < $m1_unit_nf} {incr j 2} {
            crect via2 [expr {$x + ($j - $m1_unit_nf / 2.0) * $p1}] $y 0.4 [expr {$t_h - 0.4}]
        }
    }
}

# Source buses in metal 3 and 4, wide and short for the degeneration. SA and SB have their pins at
# the centre.
set s_x [expr {$x_last + $m1_unit_nf / 2.0 * $p1 + 0.4}]
foreach net {SA SB} {
    foreach layer {m3 m4} {
        rect $layer [expr {-$s_x}] [expr {$s_y($net) - $s_h / 2}] $s_x [expr {$s_y($net) + $s_h / 2}]
    }
    for {set x [expr {-$s_x + 0.5}]} {$x < $s_x - 0.4} {set x [expr {$x + 0.8}]} {
        crect via3 $x $s_y($net) 0.4 [expr {$s_h - 0.4}]
    }
}

# Drain tracks in metal 3 and 4. YA's reach a strap left of the array and YB's one to the right,
# which also meet the cascode's sources.
set strap_x [expr {$array_edge + 1.1}]
foreach net {YA YB} sign {-1 1} {
    foreach row {bottom top} {
        set y $d_y($row,$net)
        foreach layer {m3 m4} {
            rect $layer [expr {$sign * $strap_x}] [expr {$y - $t_h / 2}] [expr {-$sign * $s_x}] [expr {$y + $t_h / 2}]
        }
        for {set x [expr {-$s_x + 0.5}]} {$x < $s_x - 0.4} {set x [expr {$x + 0.8}]} {
            crect via3 $x $y 0.4 [expr {$t_h - 0.4}]
        }
    }
}

# Gate bars over the alternating poly contacts, joined by a metal 1 and 2 strap in the gap between the
# centre columns, which carries G's pin between the source buses
set gate_lo [expr {$half1 + 0.14}]
set gate_hi [expr {$gate_lo + 0.3}]
set gate_y [expr {($gate_lo + $gate_hi) / 2.0}]
set gate_x [expr {$x_last + $m1_unit_nf / 2.0 * $p1 + 0.1}]
foreach y [list [expr {-$row_y - $gate_y}] [expr {-$row_y + $gate_y}] [expr {$row_y - $gate_y}] [expr {$row_y + $gate_y}]] {
    crect m1 0 $y [expr {2 * $gate_x}] [expr {$gate_hi - $gate_lo}]
}
set g_m1 [expr {$m1_gap / 2.0 - $ring / 2.0 - 0.1}]
set g_m2 [expr {$m1_gap / 2.0 + 0.1}]
set g_end [expr {$row_y + $gate_hi}]
rect m1 [expr {-$g_m1}] [expr {-$g_end}] $g_m1 $g_end
rect m2 [expr {-$g_m2}] [expr {-$g_end}] $g_m2 $g_end
rect via1 [expr {0.13 - $g_m1}] [expr {0.1 - $g_end}] [expr {$g_m1 - 0.13}] [expr {$g_end - 0.1}]

# rings tied across the source channel, but for the two under G's strap
foreach x $unit_x {
    set edge [expr {$x - $unit_pitch / 2.0}]
    if {abs($edge) < $m1_gap} continue
    rect li [expr {$edge - 0.165}] [expr {-$row_y + $ring1_y - 0.1}] [expr {$edge + 0.165}] [expr {$row_y - $ring1_y + 0.1}]
}
set base [expr {$d_y(bottom,YB) - $t_h / 2.0 - 0.4}]
set pair_top [expr {$d_y(top,YA) + $t_h / 2.0}]

# CASCODES
# M3 stands on the pair and M2 on M3, each mirrored about the centre on a shared ring. Sources run
# down and drains up in metal 2, M3's sources to a plate that meets the YA and YB straps, M3's drains
# and M2's sources to the XA and XB plates between the two, and M2's drains to the OUTP and OUTN
# plates below the loads.
set below [expr {$pair_top + 0.6 + $c_h + 0.4}]
set m3_plate [expr {$pair_top + 0.6 + $c_h / 2.0}]
foreach stage {m3 m2} {
    set w [set ${stage}_w]
    set l [set ${stage}_l]
    set nf [set ${stage}_nf]
    set p [pitch $l]
    set h [expr {$w - 0.3}]
    set cell [device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf]
    set ring_y($stage) [expr {[lindex $cell 2] - $implant}]
    set x [expr {[lindex $cell 1] - $implant - $ring / 2.0}]
    set y [expr {$below + $ring_y($stage)}]
    place ${stage}a $cell [expr {-$x}] $y
    place ${stage}b $cell $x $y
    set src_end($stage) [expr {$y - $ring_y($stage) - 0.4 - $c_h}]
    set drn_end($stage) [expr {$y + $ring_y($stage) + 0.4 + $c_h}]
    foreach sign {-1 1} {
        set xc [expr {$sign * $x}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xf [expr {$xc + ($k - $nf / 2.0) * $p}]
            finger_via $xf $y $h
            if {$k % 2} {
                rect m2 [expr {$xf - 0.15}] [expr {$y - $h / 2}] [expr {$xf + 0.15}] $drn_end($stage)
            } else {
                rect m2 [expr {$xf - 0.15}] $src_end($stage) [expr {$xf + 0.15}] [expr {$y + $h / 2}]
            }
        }
    }

    # Gate bars above and below the fingers, widened outward and strapped by a metal 3 and 4 plate over
    # the stage. Each bar reaches the plate by via1 and via2 in the gaps between the strips that cross it.
    set gate_mid($stage) [expr {$w / 2.0 + 0.38}]
    set gate_end($stage) [expr {$x + $nf / 2.0 * $p + 0.1}]
    set m1_in [expr {$gate_mid($stage) - 0.24}]
    set m1_out [expr {$gate_mid($stage) + 0.65}]
    set pad_y [expr {$gate_mid($stage) + 0.15}]
    set plate_h($stage) [expr {$gate_mid($stage) + 0.53}]
    foreach sign {-1 1} {
        rect m1 [expr {-$gate_end($stage)}] [expr {$y + $sign * $m1_in}] $gate_end($stage) [expr {$y + $sign * $m1_out}]
        # source strips cross the lower bar and drain strips the upper one
        set first [expr {$sign < 0 ? 1 : 2}]
        foreach xc [list [expr {-$x}] $x] {
            for {set k $first} {$k < $nf} {incr k 2} {
                set xg [expr {$xc + ($k - $nf / 2.0) * $p}]
                set yg [expr {$y + $sign * $pad_y}]
                crect m2 $xg $yg 0.36 0.9
                crect via1 $xg $yg 0.26 0.7
                crect via2 $xg $yg 0.28 0.7
            }
        }
    }
    crect m1 0 $y 0.3 [expr {2 * $gate_mid($stage) + 0.48}]

    foreach layer {m3 m4} {
        rect $layer [expr {-$gate_end($stage)}] [expr {$y - $plate_h($stage)}] $gate_end($stage) [expr {$y + $plate_h($stage)}]
    }
    for {set xv [expr {0.4 - $gate_end($stage)}]} {$xv < $gate_end($stage) - 0.3} {set xv [expr {$xv + 0.8}]} {
        crect via3 $xv $y 0.4 [expr {2 * $plate_h($stage) - 0.4}]
    }

    # rings tied to the ring below
    set low [expr {$stage eq "m3" ? $row_y + $ring1_y : $stage_y(m3) + $ring_y(m3)}]
    foreach tie [list [expr {-$x}] 0 $x] {
        rect li [expr {$tie - 0.25}] [expr {$low - 0.1}] [expr {$tie + 0.25}] [expr {$y - $ring_y($stage) + 0.1}]
    }
    set stage_x($stage) $x
    set stage_y($stage) $y
    set stage_p($stage) $p
    set below [expr {$y + $ring_y($stage) + 0.4 + $c_h + 0.4}]
}
set x2 $stage_x(m2)
set x3 $stage_x(m3)
set m2_edge [expr {2 * $x2 + $ring / 2.0}]
set bar2_x [expr {$m2_nf / 2.0 * $stage_p(m2) + 0.2}]
set bar3_x [expr {$m3_nf / 2.0 * $stage_p(m3) + 0.2}]

# M3's source plates in metal 2 and 3, out to the YA and YB straps
foreach sign {-1 1} {
    set x [expr {$sign * $x3}]
    set in [expr {$sign * ($x3 - $bar3_x)}]
    rect m2 $in [expr {$m3_plate - $c_h / 2}] [expr {$sign * $strap_x}] [expr {$m3_plate + $c_h / 2}]
    rect m3 $in [expr {$m3_plate - $c_h / 2}] [expr {$sign * ($strap_x + 0.5)}] [expr {$m3_plate + $c_h / 2}]
    for {set k 0} {$k <= $m3_nf} {incr k 2} {
        crect via2 [expr {$x + ($k - $m3_nf / 2.0) * $stage_p(m3)}] $m3_plate 0.4 [expr {$c_h - 0.4}]
    }
}
foreach sign {-1 1} {
    set x [expr {$sign * $strap_x}]
    foreach layer {m3 m4} {
        rect $layer [expr {$x - 0.5}] [expr {$d_y(bottom,YB) - $t_h / 2}] [expr {$x + 0.5}] [expr {$m3_plate + $c_h / 2}]
    }
    for {set y [expr {$d_y(bottom,YB) - $t_h / 2 + 0.4}]} {$y < $m3_plate + $c_h / 2 - 0.3} {set y [expr {$y + 0.8}]} {
        crect via3 $x $y 0.6 0.4
    }
}

# XA and XB plates in metals 2 to 4 between M3 and M2, carried out as equal stubs past M2's ring.
# XB's stub ends at the notch inductor's pin and XCXB, and XA's ends open so both carry the same wire.
set stub_y [expr {$stage_y(m3) + $ring_y(m3) + 0.4 + $c_h / 2.0}]
set stub_x [expr {$m2_edge + 1.5}]
set inner [expr {min($x3 - $bar3_x, $x2 - $bar2_x) + 0.2}]
foreach sign {-1 1} {
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$sign * $inner}] [expr {$stub_y - $c_h / 2}] [expr {$sign * $stub_x}] [expr {$stub_y + $c_h / 2}]
    }
    for {set x [expr {$inner + 0.3}]} {$x < $stub_x - 0.3} {set x [expr {$x + 0.8}]} {
        crect via2 [expr {$sign * $x}] [expr {$stub_y - $c_h / 4}] 0.4 [expr {$c_h / 2 - 0.3}]
        crect via3 [expr {$sign * $x}] [expr {$stub_y + $c_h / 4}] 0.4 [expr {$c_h / 2 - 0.3}]
    }
}
pin XB m4 [expr {$stub_x - 1.0}] [expr {$stub_y - $c_h / 2}] $stub_x [expr {$stub_y + $c_h / 2}] 6

# M2's drain plates, the OUTP and OUTN buses
set out_y [expr {$stage_y(m2) + $ring_y(m2) + 0.4 + $c_h / 2.0}]
foreach sign {-1 1} {
    set x [expr {$sign * $x2}]
    rect m2 [expr {$x - $bar2_x}] [expr {$out_y - $c_h / 2}] [expr {$x + $bar2_x}] [expr {$out_y + $c_h / 2}]
}

# G3 on a tab of M3's gate plate, with VCAS beside it
set x_vcas [expr {max($strap_x + 1.6, $stub_x + 0.5)}]
set g3_y [expr {$stage_y(m3) - $gate_mid(m3)}]
foreach layer {m3 m4} {
    rect $layer $gate_end(m3) [expr {$g3_y - 0.2}] [expr {$x_vcas - 0.8}] [expr {$g3_y + 0.5}]
}

# LOADS
# Each load stands 0.6 um above M2's drain plate, and the VDD rail runs over the higher top pad.
set load_base [expr {$out_y + $c_h / 2.0 + 0.6}]
set vdd_y $load_base
foreach name {rla rlb} w [list $rla_w $rlb_w] l [list $rla_l $rlb_l] sign {-1 1} {
    set cell [device [resistor $w] w $w l $l]
    set y [expr {$load_base + [lindex $cell 2] - $implant}]
    set pad [expr {[lindex $cell 2] - 1.2}]
    place $name $cell [expr {$sign * $x2}] $y
    set load_bottom($name) [expr {$y - $pad}]
    set load_top($name) [expr {$y + $pad}]
    set load_pad($name) [expr {$w - 1.0}]
    set vdd_y [expr {max($vdd_y, $y + $pad)}]
}
foreach x [list [expr {-$x2}] $x2] {
    rect li [expr {$x - 0.25}] [expr {$stage_y(m2) + $ring_y(m2) - 0.1}] [expr {$x + 0.25}] [expr {$load_base + 0.1}]
}

# each drain plate reaches its load's lower pad across the pad's width
foreach net {OUTP OUTN} name {rla rlb} sign {-1 1} index {12 13} {
    set x [expr {$sign * $x2}]
    set half [expr {$load_pad($name) / 2}]
    crect via1 $x $load_bottom($name) $load_pad($name) 0.6
    pin $net m2 [expr {$x - $half}] $out_y [expr {$x + $half}] [expr {$load_bottom($name) + 0.3}] $index
}

# UPPER CASCODE GATE
# XRG2 lies on its side right of M2B, level with M2's upper gate bar, whose plate carries G2's pin just
# short of XRG2's near end, where VG2's pin stands.
set rg2 [device [resistor $rg2_w] w $rg2_w l $rg2_l]
set pad_rg2 [expr {[lindex $rg2 2] - 1.2}]
set vg2_y [expr {$stage_y(m2) + $gate_mid(m2)}]
set x_rg2 [expr {$m2_edge + 0.6 + [lindex $rg2 2] - $implant}]
place xrg2 $rg2 $x_rg2 $vg2_y 90
set vg2_x [expr {$x_rg2 - $pad_rg2}]
set rg2_vdd [expr {$x_rg2 + $pad_rg2}]
foreach layer {m3 m4} {
    rect $layer $gate_end(m2) [expr {$vg2_y - 0.5}] [expr {$m2_edge + 0.6}] [expr {$vg2_y + 0.5}]
}
pin G2 m4 [expr {$m2_edge - 0.4}] [expr {$vg2_y - 0.5}] [expr {$m2_edge + 0.6}] [expr {$vg2_y + 0.5}] 11
via 1 4 $vg2_x $vg2_y 0.32 0.32
via 1 2 $rg2_vdd $vg2_y 0.32 0.32

# XRG2's ring tied to M2B's
rect li [expr {$m2_edge - 0.15}] [expr {$vg2_y - 0.75}] [expr {$m2_edge + 0.75}] [expr {$vg2_y - 0.45}]

# VDD rail over the top pads of the loads, on to XRG2's far end
foreach name {rla rlb} sign {-1 1} {
    set x [expr {$sign * $x2}]
    crect via1 $x $load_top($name) $load_pad($name) 0.6
    if {$load_top($name) < $vdd_y} {
        rect m2 [expr {$x - $load_pad($name) / 2}] $load_top($name) [expr {$x + $load_pad($name) / 2}] $vdd_y
    }
}
rect m2 [expr {$rg2_vdd - 0.3}] $vg2_y [expr {$rg2_vdd + 0.3}] $vdd_y
pin VDD m2 [expr {-$x_vcas}] [expr {$vdd_y - 0.5}] [expr {$rg2_vdd + 0.3}] [expr {$vdd_y + 0.5}] 1

# VSS RAIL
set vss_hi [expr {$base - 0.5}]
set vss_lo [expr {$vss_hi - $rail_h}]
set vss_y [expr {($vss_lo + $vss_hi) / 2.0}]
foreach x $unit_x {
    foreach edge [list [expr {$x - $unit_pitch / 2.0}] [expr {$x + $unit_pitch / 2.0}]] {
        rect li [expr {$edge - 0.165}] [expr {$vss_y - 0.3}] [expr {$edge + 0.165}] [expr {-$row_y - $ring1_y + 0.1}]
        crect mcon $edge $vss_y 0.17 0.4
    }
}

# CASCODE DECOUPLING
set decap [device sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l]
set x_decap [expr {[lindex $decap 1] + 0.75}]
set y_decap [expr {$vss_lo - 0.8 - [lindex $decap 2]}]
place xcca $decap [expr {-$x_decap}] $y_decap
place xccb $decap $x_decap $y_decap
set decap_top [expr {$y_decap + [lindex $decap 2]}]
foreach sign {-1 1} {
    set xc [expr {$sign * $x_decap}]
    rect m3 [expr {$xc - [lindex $decap 1]}] $decap_top [expr {$xc + [lindex $decap 1]}] $vss_hi
    set x [expr {$sign * $x_vcas}]
    rect m4 [expr {$x - 0.5}] [expr {$decap_top - 2}] [expr {$x + 0.5}] [expr {$g3_y - 0.6}]
}
# the top plates meet in metal 5, clear of each plate's metal 4 strip to its bottom plate
foreach sign {-1 1} {
    crect via4 [expr {$sign * $x_decap}] $y_decap 1.2 1.2
}
crect m5 0 $y_decap [expr {2 * $x_decap + 2}] 2.0
pin VCAS m4 [expr {$x_vcas - 0.5}] [expr {$g3_y - 2}] [expr {$x_vcas + 0.5}] [expr {$g3_y - 0.6}] 8
pin G3 m4 [expr {$x_vcas - 1.8}] [expr {$g3_y - 0.2}] [expr {$x_vcas - 0.8}] [expr {$g3_y + 0.5}] 9

# NOTCH BANK
# Top-plate contacts cover 25 %, because Magic counts metal 4 over a MIM as wiring on NT.
set bank_cell [device sky130_fd_pr__cap_mim_m3_1 w $bank_unit l $bank_unit ccov 25]
set unit_half_x [lindex $bank_cell 1]
set unit_half_y [lindex $bank_cell 2]
# Separate bottom plates stand 1.2 um apart, which keeps every capm 1.4 um from a neighbour's plate.
set plate_space 1.2
set column_pitch [expr {2 * $unit_half_x + $plate_space}]
set row_pitch [expr {$bank_unit + 0.84}]
set p_sw [pitch $sw_l]
# The ring is placed from the channel, 0.87 um past it as the generator draws it, because a narrow
# switch's cell box reaches further.
set ring_sw_y [expr {$sw_w / 2.0 + 0.87}]
set y_sw [expr {$base + $ring_sw_y}]
set y_top [expr {$y_sw + $ring_sw_y + 0.5 + ($bank_rows - 1) * $row_pitch + 2 * $unit_half_y}]
set capm_x [expr {-$unit_half_x + 0.2 + $bank_unit / 2.0}]
set strip_x [expr {$unit_half_x - 0.26}]
set cursor [expr {$x_vcas + 2.0}]
set nt_left {}

for {set bit [expr {[llength $bank_units] - 1}]} {$bit >= 0} {incr bit -1} {
    set count [lindex $bank_units $bit]
    set nf [lindex $sw_nf $bit]
    set switch [device sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf $nf]
    set ring_sw [expr {[lindex $switch 1] - $implant}]
    set columns [expr {($count + $bank_rows - 1) / $bank_rows}]
    set width [expr {max($columns * $column_pitch, 2 * $ring_sw)}]
    set xb [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + 0.4}]
    place xs$bit $switch $xb $y_sw

    # units from the top of each column, plates joined in metal 4
    set strips {}
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$xb + ($c - ($columns - 1) / 2.0) * $column_pitch}]
        set in_column [expr {min($bank_rows, $count - $c * $bank_rows)}]
        for {set r 0} {$r < $in_column} {incr r} {
            set y [expr {$y_top - $unit_half_y - $r * $row_pitch}]
            place xc${bit}_[expr {$c * $bank_rows + $r}] $bank_cell $x $y
        }
        set y_low [expr {$y_top - $unit_half_y - ($in_column - 1) * $row_pitch}]
        rect m3 [expr {$x - $unit_half_x}] [expr {$y_low - $unit_half_y}] [expr {$x + $unit_half_x}] $y_top
        rect m4 [expr {$x + $capm_x - 0.25}] $y_low [expr {$x + $capm_x + 0.25}] [expr {$y_top + 0.8}]
        set xs [expr {$x + $strip_x}]
        rect m4 [expr {$xs - 0.24}] [expr {$y_top - 0.06}] [expr {$xs + 0.24}] [expr {$y_sw + 0.3}]
        via 2 4 $xs [expr {$y_sw + 0.55}] 0.32 0.32
        lappend strips $xs
        if {$nt_left eq ""} {set nt_left [expr {$x + $capm_x - 0.25}]}
    }

    # switch drains on the upper bar, sources on the lower bar
    set span [expr {$nf / 2.0 * $p_sw}]
    set n_lo [expr {min($xb - $span, [lindex $strips 0] - 0.2) - 0.2}]
    set n_hi [expr {max($xb + $span, [lindex $strips end] + 0.2) + 0.2}]
    rect m2 $n_lo [expr {$y_sw + 0.25}] $n_hi [expr {$y_sw + 0.85}]
    rect m2 [expr {$xb - $span - 0.2}] [expr {$y_sw - 0.85}] [expr {$xb + $span + 0.2}] [expr {$y_sw - 0.25}]
    for {set j 0} {$j <= $nf} {incr j} {
        set y [expr {$j % 2 ? $y_sw + 0.55 : $y_sw - 0.55}]
        finger_via [expr {$xb + ($j - $nf / 2.0) * $p_sw}] $y 0.4
    }
    rect m2 [expr {$xb - 0.3}] [expr {$y_sw - 0.55}] [expr {$xb + 0.3}] $vss_y

    # the bit's node leaves by the left end of the drain bar, down to its resistor below the rail
    set n_route($bit) [expr {$xb - $span - 0.52}]
    rect m2 [expr {$n_route($bit) - 0.15}] [expr {$y_sw + 0.25}] $n_lo [expr {$y_sw + 0.85}]

    # gate bars joined on the right ring, which carries the bit's pin
    set g_lo [expr {$sw_w / 2.0 + 0.16}]
    set g_hi [expr {$sw_w / 2.0 + 0.56}]
    set strap [expr {$xb + $ring_sw - $ring / 2.0}]
    rect m1 [expr {$xb - $span - 0.1}] [expr {$y_sw + $g_lo}] [expr {$strap + 0.15}] [expr {$y_sw + $g_hi}]
    rect m1 [expr {$xb - $span - 0.1}] [expr {$y_sw - $g_lo}] [expr {$strap + 0.15}] [expr {$y_sw - $g_hi}]
    pin B$bit m1 [expr {$strap - 0.15}] [expr {$y_sw - $g_hi}] [expr {$strap + 0.15}] [expr {$y_sw + $g_hi}] [expr {14 + $bit}]

    # ring to the VSS rail
    foreach x [list [expr {$xb - $ring_sw + $ring / 2.0}] $strap] {
        rect li [expr {$x - 0.165}] [expr {$vss_y - 0.3}] [expr {$x + 0.165}] [expr {$y_sw - $ring_sw_y + 0.1}]
        crect mcon $x $vss_y 0.17 0.4
    }
}

# fixed part, top-aligned at the end of the bank
set fixed [device sky130_fd_pr__cap_mim_m3_1 w $cf_w l $cf_l ccov 25]
set x_cf [expr {$cursor + $plate_space + [lindex $fixed 1]}]
set y_cf [expr {$y_top - [lindex $fixed 2]}]
place xcf $fixed $x_cf $y_cf
set cf_capm [expr {$x_cf - [lindex $fixed 1] + 0.2 + $cf_w / 2.0}]
# 1.4 um of metal 4 holds NT's path to XCF to 0.13 ohm
rect m4 [expr {$cf_capm - 0.7}] $y_cf [expr {$cf_capm + 0.7}] [expr {$y_top + 0.8}]
rect m3 [expr {$x_cf - [lindex $fixed 1]}] [expr {$y_cf - [lindex $fixed 2]}] [expr {$x_cf + [lindex $fixed 1]}] $vss_lo
for {set x [expr {$x_cf - [lindex $fixed 1] + 0.6}]} {$x < $x_cf + [lindex $fixed 1] - 0.4} {set x [expr {$x + 2}]} {
    crect via2 $x $vss_y 0.4 0.4
}
set bank_right [expr {$x_cf + [lindex $fixed 1]}]

# NT bus along the top plates
rect m4 $nt_left [expr {$y_top + 0.4}] [expr {$cf_capm + 0.7}] [expr {$y_top + 0.4 + $nt_w}]
pin NT m4 $nt_left [expr {$y_top + 0.4}] [expr {$nt_left + 1}] [expr {$y_top + 0.4 + $nt_w}] 7

# XB ALIGNMENT AND VG2 DECOUPLING
# XCXB and XCG2 stand above the bank on one bottom plate, which reaches VSS through XCF's.
set cxb [device sky130_fd_pr__cap_mim_m3_1 w $cxb_w l $cxb_l ccov 25]
set cg2 [device sky130_fd_pr__cap_mim_m3_1 w $cg2_w l $cg2_l]
# XCXB is centred on XB's stub, and XCG2 stands clear of it on the right
set plate_lo [expr {max($y_top + 1.0 + $nt_w, $stub_y - [lindex $cxb 2])}]
# clear of VG2's via stack at XRG2's near end, which sits at XCXB's height with short M2 fingers
set x_cxb [expr {max($stub_x + 1.2, $vg2_x + 1.7) + [lindex $cxb 1]}]
set x_cg2 [expr {max($bank_right - [lindex $cg2 1], $x_cxb + [lindex $cxb 1] + 1.0 + [lindex $cg2 1])}]
place xcxb $cxb $x_cxb [expr {$plate_lo + [lindex $cxb 2]}]
place xcg2 $cg2 $x_cg2 [expr {$plate_lo + [lindex $cg2 2]}]
rect m3 [expr {$x_cxb + [lindex $cxb 1] - 0.1}] $plate_lo [expr {$x_cg2 - [lindex $cg2 1] + 0.1}] \
    [expr {$plate_lo + 2 * [lindex $cxb 2]}]
rect m3 [expr {$cf_capm + 0.6}] [expr {$y_top - 0.1}] $bank_right [expr {$plate_lo + 0.1}]

# XB's stub and VG2 reach the top plates in metal 4
set cxb_capm [expr {$x_cxb - [lindex $cxb 1] + 0.2 + $cxb_w / 2.0}]
set cg2_capm [expr {$x_cg2 - [lindex $cg2 1] + 0.2 + $cg2_w / 2.0}]
set y_cxb [expr {$plate_lo + [lindex $cxb 2]}]
rect m4 [expr {$stub_x - 0.3}] [expr {$stub_y - 0.25}] $cxb_capm [expr {$stub_y + 0.25}]
rect m4 $vg2_x [expr {$vg2_y - 0.25}] $cg2_capm [expr {$vg2_y + 0.25}]
pin VG2 m4 [expr {$vg2_x - 0.3}] [expr {$vg2_y - 0.25}] [expr {$vg2_x + 0.7}] [expr {$vg2_y + 0.25}] 10

# VG2 RETURN
# XRG2L stands under XCG2, just right of XRG2. Its lower end lands on the shared bottom plate, and its
# upper end comes back left of XCG2, clear of the VDD rail, to VG2's metal 4.
set rg2l [device [resistor $rg2_w] w $rg2_w l $rg2l_l nx $rg2l_n]
set rg2_ring [expr {$x_rg2 + [lindex $rg2 2] - $implant}]
set x_rg2l [expr {$rg2_ring + 0.6 + [lindex $rg2l 1] - $implant}]
set y_rg2l [expr {$plate_lo - 0.2 + $rg2l_l / 2.0 + 1.0 + [lindex $rg2l 2] - $implant}]
lassign [chain xrg2l $rg2_w $rg2l_l $rg2l_n $x_rg2l $y_rg2l 1] x_t y_t x_b y_b
# the plate's metal 3 is drawn before the vias, which paint over it
rect m3 [expr {$x_b - 0.23}] $y_b [expr {$x_b + 0.23}] [expr {$plate_lo + 0.1}]
via 1 3 $x_b $y_b 0.32 0.32
set x_stack [expr {$x_cg2 - [lindex $cg2 1] - 1.7}]
set y_stack [expr {$vdd_y - 1.2}]
rect m1 $x_stack [expr {$y_t - 0.2}] $x_t [expr {$y_t + 0.2}]
rect m1 [expr {$x_stack - 0.2}] $y_stack [expr {$x_stack + 0.2}] $y_t
via 1 4 $x_stack $y_stack 0.32 0.32
rect m4 [expr {$x_stack - 0.25}] $vg2_y [expr {$x_stack + 0.25}] $y_stack

# XRG2L's ring tied to XRG2's
set rg2_ring_y [expr {$vg2_y - [lindex $rg2 1] + $implant}]
rect li [expr {$rg2_ring - $ring}] $rg2_ring_y [expr {$rg2_ring + 0.6 + $ring}] [expr {$rg2_ring_y + 0.3}]

# DUMMY DETECTOR LOAD
# A row of capacitors left of VCAS, at OUTP's height. Each is mirrored, so its top plate faces the
# node on its right and its bottom plate's strip the next capacitor on its left, with that node's
# resistor standing below the strip.
set x_right [expr {-$x_vcas - 1.5}]
set first 1
foreach name {xcdp xcdg xcgg} w [list $cdp_w $cdg_w $cgg_w] res {xrda xrdg ""} rw [list $rda_w $rdg_w 0] rl [list $rda_l $rdg_l 0] {
    set cap [device sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set x_cap [expr {$x_right - ($first ? 1.8 : 1.4) - [lindex $cap 1]}]
    place $name $cap $x_cap $out_y h
    if {$first} {
        # OUTP's drain bar runs on in metal 2 to the top plate
        rect m2 [expr {-$x2 - $bar2_x}] [expr {$out_y - 0.3}] $x_right [expr {$out_y + 0.3}]
        via 2 4 $x_right $out_y 0.32 0.32
    }
    rect m4 [expr {$x_cap + [lindex $cap 1] - 0.6}] [expr {$out_y - 0.4}] [expr {$x_right + 0.24}] [expr {$out_y + 0.4}]
    set strip [expr {$x_cap - [lindex $cap 1] + 0.26}]
    set cap_bottom [expr {$out_y - [lindex $cap 2]}]
    if {$res ne ""} {
        set r [device [resistor $rw] w $rw l $rl]
        set pad [expr {[lindex $r 2] - 1.2}]
        set y_r [expr {$cap_bottom - 0.4 - [lindex $r 2]}]
        place $res $r $strip $y_r
        via 1 4 $strip [expr {$y_r + $pad}] 0.32 0.32
        rect m4 [expr {$strip - 0.24}] [expr {$y_r + $pad}] [expr {$strip + 0.24}] [expr {$cap_bottom + 0.5}]
        rect m1 [expr {$strip - 0.2}] $vss_y [expr {$strip + 0.2}] [expr {$y_r - $pad}]
        crect mcon $strip [expr {$y_r - [lindex $r 2] + $implant + $ring / 2.0}] 0.17 0.17
    } else {
        # the last bottom plate goes down to the VSS rail
        rect m4 [expr {$strip - 0.24}] $vss_y [expr {$strip + 0.24}] [expr {$cap_bottom + 0.5}]
        via 2 4 $strip $vss_y 0.32 0.32
    }
    set x_right $strip
    set first 0
}
set bank_left [expr {$x_right - 0.5}]

# BANK BIAS
# The bank resistors stand below the rail under their switches, each node coming down in metal 2
# through a gap in the rail's metal 2. The divider stands to their right, fed by VDD down the right
# edge, and VBANK runs along the bottom.
set res_top [expr {$vss_lo - 0.6}]
set y_jog [expr {$vss_lo - 0.45}]
set rb_cell [device [resistor $rb_w] w $rb_w l $rb_l nx $rb_n]
set rb_half [expr {[lindex $rb_cell 1] - $implant}]
set rb_pitch [expr {2 * $rb_half - $ring}]
set rb_mid [expr {($x_vcas + 2.0 + $cursor - 0.4) / 2.0}]
set vbank {}
set jogs {}
set ties {}
foreach bit {3 2 1 0} k {0 1 2 3} {
    set x [expr {$rb_mid + ($k - 1.5) * $rb_pitch}]
    lassign [chain xrb$bit $rb_w $rb_l $rb_n $x $res_top] x_n y_n x_v y_v
    set route $n_route($bit)
    rect m2 [expr {$route - 0.15}] [expr {$y_jog - 0.15}] [expr {$route + 0.15}] [expr {$y_sw + 0.85}]
    rect m2 [expr {min($x_n, $route) - 0.15}] [expr {$y_jog - 0.15}] [expr {max($x_n, $route) + 0.15}] [expr {$y_jog + 0.15}]
    rect m2 [expr {$x_n - 0.15}] $y_n [expr {$x_n + 0.15}] $y_jog
    via 1 2 $x_n $y_n 0.26 0.6
    via 1 2 $x_v $y_v 0.26 0.6
    lappend vbank $x_v
    lappend jogs [list [expr {min($x_n, $route)}] [expr {max($x_n, $route)}]]
    lappend ties $x
}
foreach a [lrange $jogs 0 end-1] b [lrange $jogs 1 end] {
    if {[lindex $b 0] < [lindex $a 1] + 0.8} {error "bank resistor routes overlap below the rail"}
}
set y_vbank $y_v

set field_right [expr {$rb_mid + 1.5 * $rb_pitch + $rb_half}]
set rbl [device [resistor $rb_w] w $rb_w l $rbl_l nx $rbl_n]
set rbh [device [resistor $rb_w] w $rb_w l $rbh_l nx $rbh_n]
set x_rbl [expr {$field_right + 0.6 + [lindex $rbl 1] - $implant}]
set x_rbh [expr {$x_rbl + [lindex $rbl 1] + 0.6 + [lindex $rbh 1] - 2 * $implant}]
lassign [chain xrbl $rb_w $rbl_l $rbl_n $x_rbl $res_top] x_s y_s x_l y_l
lassign [chain xrbh $rb_w $rbh_l $rbh_n $x_rbh $res_top] x_d y_d x_h y_h
lappend ties $x_rbl
foreach x [list $x_l $x_h] y [list $y_l $y_h] {
    via 1 2 $x $y 0.26 0.6
    rect m2 [expr {$x - 0.15}] $y_vbank [expr {$x + 0.15}] $y
}
rect m2 [expr {[lindex $vbank 0] - 0.15}] [expr {$y_vbank - 0.15}] [expr {$x_h + 0.15}] [expr {$y_vbank + 0.15}]

# XRBL's top end reaches the rail in metal 1, and XRBH's takes VDD from the right edge
rect m1 [expr {$x_s - 0.15}] $y_s [expr {$x_s + 0.15}] [expr {$vss_lo + 0.3}]
set x_vdd [expr {max($bank_right + 0.9, $x_rbh + [lindex $rbh 1] - $implant + 0.5)}]
via 1 2 $x_d $y_d 0.26 0.6
rect m2 $x_d [expr {$y_d - 0.25}] [expr {$x_vdd + 0.25}] [expr {$y_d + 0.25}]
rect m2 [expr {$x_vdd - 0.25}] [expr {$y_d - 0.25}] [expr {$x_vdd + 0.25}] [expr {$vdd_y + 0.5}]
rect m2 $rg2_vdd [expr {$vdd_y - 0.5}] [expr {$x_vdd + 0.25}] [expr {$vdd_y + 0.5}]

# rings tied up into the rail, XRBH's through XRBL's
rect li [expr {$x_rbl + [lindex $rbl 1] - $implant - $ring}] [expr {$res_top - 0.3}] \
    [expr {$x_rbh - [lindex $rbh 1] + $implant + $ring}] $res_top
foreach x $ties {
    rect li [expr {$x - 0.165}] [expr {$res_top - 0.1}] [expr {$x + 0.165}] [expr {$vss_lo + 0.6}]
    crect mcon $x [expr {$vss_lo + 0.35}] 0.17 0.17
}

# VSS rail from the dummy load to the fixed capacitor
rect m1 $bank_left $vss_lo $bank_right $vss_hi
# In metals 1 to 4 but for metal 3 under XCF's strap, which lands by its own via2, metal 4 where the
# VCAS straps cross, and metal 2 where the bank nodes cross.
set rail_m3 [expr {$x_cf - [lindex $fixed 1] - 0.4}]
set rail_gaps [lsort -real [list $n_route(0) $n_route(1) $n_route(2) $n_route(3)]]
if {[lindex $rail_gaps end] > $rail_m3 - 2.0} {error "bank node crosses the rail beyond its metal 3"}
set x0 $bank_left
foreach x $rail_gaps {
    rect m2 $x0 $vss_lo [expr {$x - 0.45}] $vss_hi
    set x0 [expr {$x + 0.45}]
}
rect m2 $x0 $vss_lo $bank_right $vss_hi
pin VSS m2 $bank_left $vss_lo [expr {[lindex $rail_gaps 0] - 0.45}] $vss_hi 2
rect m3 $bank_left $vss_lo $rail_m3 $vss_hi
rect m4 $bank_left $vss_lo [expr {-$x_vcas - 0.9}] $vss_hi
rect m4 [expr {-$x_vcas + 0.9}] $vss_lo [expr {$x_vcas - 0.9}] $vss_hi
rect m4 [expr {$x_vcas + 0.9}] $vss_lo $bank_right $vss_hi
for {set x [expr {$bank_left + 0.5}]} {$x < $bank_right - 0.5} {set x [expr {$x + 0.8}]} {
    set clear 1
    foreach gap $rail_gaps {
        if {abs($x - $gap) < 0.85} {set clear 0}
    }
    if {$clear} {
        crect via1 $x [expr {$vss_lo + 0.5}] 0.4 0.4
    }
    if {$x < $rail_m3 - 0.4} {
        if {$clear} {
            crect via2 $x [expr {$vss_lo + 1.2}] 0.4 0.4
        }
        if {abs(abs($x) - $x_vcas) > 1.3} {
            crect via3 $x [expr {$vss_hi - 0.5}] 0.4 0.4
        }
    }
}

# INPUT PINS
pin G m2 -0.3 -0.3 0.3 0.3 3
pin SA m4 -0.5 [expr {$s_y(SA) - $s_h / 2}] 0.5 [expr {$s_y(SA) + $s_h / 2}] 4
pin SB m4 -0.5 [expr {$s_y(SB) - $s_h / 2}] 0.5 [expr {$s_y(SB) + $s_h / 2}] 5

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
property LEFclass BLOCK
lef write $lef_file
quit -noprompt
