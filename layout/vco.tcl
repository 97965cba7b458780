cellname create vco
load vco
box values 0 0 0 0

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A via region of level n with the metals grown around it. TopVia1 and TopVia2
# regions carry their own metal border, only TopMetal1 needs 0.35 more over TopVia1.
proc via {n x1 y1 x2 y2} {
    set grow [dict get {1 0.05 2 0.05 3 0.05 4 0.05 5 0 6 0} $n]
    rect metal$n [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
    set top [expr {$n+1}]
    if {$n == 5} {set grow 0.35}
    rect metal$top [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]
    rect via$n $x1 $y1 $x2 $y2
}

proc stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} {via $n $x1 $y1 $x2 $y2}
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Kit generator cell placed with its centre at x y
proc device {gen x y args} {
    set name [magic::gencell_makecell sg13g2::$gen {*}$args]
    load vco
    box values $x $y $x $y
    getcell $name child 0 0
    return $name
}

# MULTI-FINGER ROWS
# Fingers of width w, stripes on a pitch of l + 0.38. Odd stripes get the upper
# Metal3 bar, even stripes the lower one; the generator's Metal2 stripes cover
# 80 % of the contact so that they clear the gate bars (M2.b).
proc rows {gen w l nf m x y args} {
    device $gen $x $y w $w l $l nf $nf m $m guard 1 conn_gates 1 viasrc 80 viadrn 80 {*}$args
    set pitch [expr {$l + 0.38}]
    set half [expr {0.4*$w - 0.1}]
    set rowpitch [expr {$w + 0.94}]
    set centres {}
    for {set r 0} {$r < $m} {incr r} {
        lappend centres [expr {$y + ($r - ($m-1)/2.0)*$rowpitch}]
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pitch}]}
    foreach yc $centres {
        rect metal3 [expr {[lindex $xs 1]-0.1}] [expr {$yc+0.05}] [expr {[lindex $xs [expr {$nf - ($nf+1)%2}]]+0.1}] [expr {$yc+$half}]
        rect metal3 [expr {[lindex $xs 0]-0.1}] [expr {$yc-$half}] [expr {[lindex $xs [expr {$nf - $nf%2}]]+0.1}] [expr {$yc-0.16}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [lindex $xs $k]
            if {$k % 2} {
                rect via2 [expr {$xk-0.1}] [expr {$yc+0.1}] [expr {$xk+0.1}] [expr {$yc+$half-0.05}]
            } else {
                rect via2 [expr {$xk-0.1}] [expr {$yc-$half+0.05}] [expr {$xk+0.1}] [expr {$yc-0.21}]
            }
        }
    }
    set span [expr {$nf/2.0*$pitch}]
    return [dict create centres $centres xs $xs half $half w $w \
        left [expr {$x-$span}] right [expr {$x+$span}] \
        upper [list [expr {[lindex $xs 1]-0.1}] [expr {[lindex $xs [expr {$nf - ($nf+1)%2}]]+0.1}]] \
        lower [list [expr {[lindex $xs 0]-0.1}] [expr {[lindex $xs [expr {$nf - $nf%2}]]+0.1}]]]
}

# Metal3 pad with Via2 onto a gate bar (top or bottom) of row yc at x, with Via3 if up
proc gate_pad {dev yc side x {up 1}} {
    set h [expr {[dict get $dev w]/2.0}]
    if {$side eq "top"} {set y1 [expr {$yc+$h+0.12}]} else {set y1 [expr {$yc-$h-0.32}]}
    set y2 [expr {$y1+0.2}]
    rect metal3 [expr {$x-0.25}] [expr {$y1-0.05}] [expr {$x+0.25}] [expr {$y2+0.05}]
    rect via2 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    if {$up} {via 3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2}
    return [list $y1 $y2]
}

# Via3 from a row's upper or lower bar to a Metal4 strap at x
proc bar_tap {dev yc which x {hw 0.25}} {
    set half [dict get $dev half]
    if {$which eq "upper"} {
        via 3 [expr {$x-$hw}] [expr {$yc+0.1}] [expr {$x+$hw}] [expr {$yc+$half-0.05}]
    } else {
        via 3 [expr {$x-$hw}] [expr {$yc-$half+0.05}] [expr {$x+$hw}] [expr {$yc-0.21}]
    }
}

# CROSS-COUPLED PAIR
# XM1 left of the axis on tankp, XM2 mirrored on tankn, 167 fingers each in two rows
set pair_y {0 4.4}
foreach side {-1 1} {
    set xc [expr {24*$side}]
    set outer [expr {$side < 0 ? "viagl" : "viagr"}]
    set rows_pair($side) [list \
        [rows sg13_lv_nmos 2 0.13 84 1 $xc [lindex $pair_y 0] $outer 100] \
        [rows sg13_lv_nmos 2 0.13 83 1 $xc [lindex $pair_y 1] $outer 100]]

    # outer ring sides to vss at the edge
    foreach nf {84 83} yc $pair_y dy {-1.1 1.1} {
        set xr [expr {$xc+$side*($nf/2.0*0.51+0.51)}]
        set y [expr {$yc+$dy}]
        rect via2 [expr {$xr-0.1}] [expr {$y-0.1}] [expr {$xr+0.1}] [expr {$y+0.1}]
        rect metal3 [expr {min($xr-$side*0.15, 47.15*$side)}] [expr {$y-0.1}] [expr {max($xr-$side*0.15, 47.15*$side)}] [expr {$y+0.1}]
    }
    rect metal3 [expr {min(46.85*$side, 47.15*$side)}] -1.3 [expr {max(46.85*$side, 47.15*$side)}] 5.6
    rect metal3 [expr {min(46.85*$side, 58.65*$side)}] 2.1 [expr {max(46.85*$side, 58.65*$side)}] 2.3
    via 3 [expr {58.5*$side-0.1}] 2.1 [expr {58.5*$side+0.1}] 2.3
}

foreach side {-1 1} {
    foreach dev $rows_pair($side) yc $pair_y {
        # drain bar up to TopMetal1 along its length
        lassign [dict get $dev upper] x1 x2
        stack 3 5 $x1 [expr {$yc+0.1}] $x2 [expr {$yc+0.65}]
        via 5 $x1 [expr {$yc+0.05}] $x2 [expr {$yc+0.7}]

        # source bar out to the tail trunk on the axis
        lassign [dict get $dev lower] x1 x2
        if {$side < 0} {rect metal3 $x2 [expr {$yc-0.7}] 0.6 [expr {$yc-0.16}]
        } else {rect metal3 -0.6 [expr {$yc-0.7}] $x1 [expr {$yc-0.16}]}

        # gate across the axis to the other drain bar in Metal4
        set xg [expr {3.3*$side}]
        if {$side < 0} {lassign [gate_pad $dev $yc top $xg] g1 g2
        } else {lassign [gate_pad $dev $yc bottom $xg] g1 g2}
        set xo [expr {-$xg}]
        rect metal4 [expr {-3.55}] [expr {$g1-0.05}] 3.55 [expr {$g2+0.05}]
        if {$side < 0} {rect metal4 [expr {$xo-0.25}] [expr {$yc+0.05}] [expr {$xo+0.25}] [expr {$g2+0.05}]
        } else {rect metal4 [expr {$xo-0.25}] [expr {$g1-0.05}] [expr {$xo+0.25}] [expr {$yc+0.7}]}
    }
}

# tank plates over the pair, TopMetal1 and TopMetal2
set pair_bottom -2.0
set pair_top 6.6
foreach side {-1 1} {
    set xi [expr {2.0*$side}]
    set xo [expr {46.6*$side}]
    set xa [expr {min($xi,$xo)}]
    set xb [expr {max($xi,$xo)}]
    rect metal6 $xa $pair_bottom $xb $pair_top
    via 6 $xa $pair_bottom $xb $pair_top
}

# TAIL
# XM13 (vcasc) over XM14 (iref), 300 fingers each in six rows of 50
set tail_x {0 -7.04 7.04 -14.08 14.08}
set ytail_x {-3.52 3.52 -10.56 10.56 -17.6 17.6}
set m13 [rows sg13_lv_nmos 2 0.5 50 6 0 -13 viagl 100 viagr 100]
set m14 [rows sg13_lv_nmos 2 0.5 50 6 0 -33]
set top13 [lindex [dict get $m13 centres] end]
set bottom13 [lindex [dict get $m13 centres] 0]
set top14 [lindex [dict get $m14 centres] end]
set bottom14 [lindex [dict get $m14 centres] 0]

# tail trunk: Metal3 through the pair, Metal4 down over XM13
rect metal3 -0.6 -3.3 0.6 [expr {[lindex $pair_y 1]-0.16}]
via 3 -0.55 -3.25 0.55 -2.75
foreach x $tail_x {
    rect metal4 [expr {$x-0.25}] [expr {$bottom13-0.7}] [expr {$x+0.25}] [expr {$top13+0.7}]
    foreach yc [dict get $m13 centres] {bar_tap $m13 $yc upper $x}
}
rect metal4 -0.6 [expr {$top13+0.7}] 0.6 -2.75
foreach x $ytail_x {
    rect metal4 [expr {$x-0.25}] [expr {$bottom14-0.7}] [expr {$x+0.25}] [expr {$top13}]
    foreach yc [dict get $m13 centres] {bar_tap $m13 $yc lower $x}
    foreach yc [dict get $m14 centres] {bar_tap $m14 $yc upper $x}
}

# gates: one pad a row on each end, tied by Metal4
foreach dev [list $m13 $m14] {
    foreach x {-21.3 21.3} {
        foreach yc [dict get $dev centres] {gate_pad $dev $yc top $x}
        set c [dict get $dev centres]
        rect metal4 [expr {$x-0.25}] [expr {[lindex $c 0]+1.07}] [expr {$x+0.25}] [expr {[lindex $c end]+1.37}]
    }
}

# vss: XM14 sources down to a Metal4 bus on its ring
set vss_y1 -42.6
set vss_y2 -42.0
foreach x $tail_x {
    rect metal4 [expr {$x-0.25}] $vss_y1 [expr {$x+0.25}] [expr {$top14}]
    foreach yc [dict get $m14 centres] {bar_tap $m14 $yc lower $x}
}
rect metal4 -23.3 $vss_y1 23.3 $vss_y2
foreach side {-1 1} {
    set xa [expr {min(23.25*$side, 22.75*$side)}]
    set xb [expr {max(23.25*$side, 22.75*$side)}]
    stack 1 4 $xa -41.45 $xb -24.55
    rect metal1 [expr {min(23.3*$side, 22.5*$side)}] -41.5 [expr {max(23.3*$side, 22.5*$side)}] -24.5
    rect metal4 $xa $vss_y1 $xb -24.55

    # XM13's ring down to XM14's tie in Metal3
    set xr [expr {22.51*$side}]
    rect via2 [expr {$xr-0.1}] -13.1 [expr {$xr+0.1}] -12.9
    rect metal3 [expr {min($xr-0.15*$side, 24.15*$side)}] -13.1 [expr {max($xr-0.15*$side, 24.15*$side)}] -12.9
    rect metal3 [expr {min(23.85*$side, 24.15*$side)}] -30.1 [expr {max(23.85*$side, 24.15*$side)}] -12.9
    rect metal3 [expr {min(23.0*$side, 24.15*$side)}] -30.1 [expr {max(23.0*$side, 24.15*$side)}] -29.9
}

# VARACTORS AND THEIR COUPLING CAPACITORS
# XCC1 and XCC2 sit above the bank area with their varactors underneath, so the
# gate of each varactor rises straight to the bottom plate. TopMetal1 is the tank side.
# Each side has 27 two-finger cells in their own rings, nine columns by three rows,
# so that every cell keeps its substrate tie close.
set var_y 72
foreach side {-1 1} {
    set xc [expr {27*$side}]
    device cap_cmim $xc $var_y w 48 l 48
    for {set column -4} {$column <= 4} {incr column} {
        set x [expr {$xc+3.4*$column}]
        foreach y {64.5 72 79.5} {
            device sg13_lv_nmos $x $y w 5 l 0.13 nf 2 m 1 guard 1 conn_gates 1 viasrc 80 viadrn 80 viagl 100 viagr 100
            foreach dx {-1 1} {
                set xr [expr {$x+$dx*1.02}]
                rect via2 [expr {$xr-0.1}] [expr {$y+1.9}] [expr {$xr+0.1}] [expr {$y+2.1}]
                rect metal3 [expr {min($xr-$dx*0.15, $x+$dx*1.85)}] [expr {$y+1.9}] [expr {max($xr-$dx*0.15, $x+$dx*1.85)}] [expr {$y+2.1}]
            }
            foreach dx {-0.51 0 0.51} {
                rect via2 [expr {$x+$dx-0.1}] [expr {$y-0.6}] [expr {$x+$dx+0.1}] [expr {$y+0.6}]
            }
            rect metal3 [expr {$x-0.61}] [expr {$y-0.65}] [expr {$x+0.85}] [expr {$y+0.65}]
            via 3 [expr {$x+0.6}] [expr {$y-0.5}] [expr {$x+0.8}] [expr {$y+0.5}]
            set g1 [expr {$y+2.62}]
            rect metal3 [expr {$x-0.25}] [expr {$g1-0.05}] [expr {$x+0.25}] [expr {$g1+0.25}]
            rect via2 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
            stack 3 5 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
        }
        rect metal4 [expr {$x+0.55}] 61.2 [expr {$x+0.85}] 80.05
    }

    # ring ties: Metal3 in every gap between columns, down to a vss line under the cells
    for {set column -4} {$column <= 5} {incr column} {
        set x [expr {$xc+3.4*$column-1.7}]
        rect metal3 [expr {$x-0.15}] 59.8 [expr {$x+0.15}] 81.6
    }
}
rect metal4 -53 61.2 53 61.8
rect metal3 -58.65 59.8 42.45 60.2
via 3 -58.6 59.9 -58.4 60.1

# TANK RAILS
# TopMetal2 from the pair plates up over the coupling capacitors
foreach side {-1 1} {
    set xa [expr {min(6.0*$side, 28.5*$side)}]
    set xb [expr {max(6.0*$side, 28.5*$side)}]
    rect metal7 $xa $pair_bottom $xb 96.0
    via 6 $xa 48.5 $xb 95.5
}

# SINGLE DEVICES
# Every terminal is lifted to Metal4 and dropped to a Metal5 track below the row
proc track_tap {net x y} {
    global track_y track_x
    set ty [dict get $track_y $net]
    rect metal4 [expr {$x-0.15}] [expr {min($y,$ty)}] [expr {$x+0.15}] [expr {max($y,$ty)}]
    via 4 [expr {$x-0.15}] [expr {$ty-0.15}] [expr {$x+0.15}] [expr {$ty+0.15}]
    dict lappend track_x $net $x
}

# Via2 on a Metal2 spot, a Metal3 jog to column cx, Via3 there. The jog runs on
# past cx by out so that a short one still has the Metal3 area.
proc lift {x y cx {out 0}} {
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    set ends [list $x $cx [expr {$cx+$out}]]
    rect metal3 [expr {[tcl::mathfunc::min {*}$ends]-0.15}] [expr {$y-0.1}] [expr {[tcl::mathfunc::max {*}$ends]+0.15}] [expr {$y+0.1}]
    via 3 [expr {$cx-0.1}] [expr {$y-0.1}] [expr {$cx+0.1}] [expr {$y+0.1}]
}

# One finger with its own ring: nets of the left stripe, gate, right stripe and ring
proc single {gen w l x y nets} {
    lassign $nets left gate right bulk
    set half [expr {($l+0.38)/2.0}]
    set arm [expr {max($half, 0.65)}]
    set ring [expr {$x-$half-0.51}]
    if {$w < 1} {
        # Stripes this short cannot clear the gate bars in Metal2 (M2.b), so they
        # are taken up by own Via1 onto pads that keep 0.21 from the bars, and the
        # ring by a pad on the outside of its left side.
        device $gen $x $y w $w l $l nf 1 m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0
        foreach side {-1 1} {
            set xs [expr {$x+$side*$half}]
            rect via1 [expr {$xs-0.1}] [expr {$y-0.1}] [expr {$xs+0.1}] [expr {$y+0.1}]
            rect metal2 [expr {min($xs-$side*0.15, $xs+$side*0.51)}] [expr {$y-0.11}] [expr {max($xs-$side*0.15, $xs+$side*0.51)}] [expr {$y+0.11}]
        }
        set tap [expr {$half+0.35}]
        set g1 [expr {$y-$w/2.0-0.32}]
        set ring [expr {$x-1.4}]
        set yb [expr {$y+0.55}]
        rect metal1 [expr {$x-1.3}] [expr {$yb-0.15}] [expr {$x-0.87}] [expr {$yb+0.15}]
        rect via1 [expr {$x-1.25}] [expr {$yb-0.1}] [expr {$x-1.05}] [expr {$yb+0.1}]
        rect metal2 [expr {$x-1.55}] [expr {$yb-0.15}] [expr {$x-1.0}] [expr {$yb+0.15}]
    } else {
        device $gen $x $y w $w l $l nf 1 m 1 guard 1 conn_gates 1 viasrc 80 viadrn 80 viagl 100
        set tap $half
        set g1 [expr {$y-$w/2.0-0.32}]
        set yb [expr {$y+0.5}]
        if {$l < 0.2} {
            # gate bars and stripes of a short device are under the Metal2 area
            foreach side {-1 1} {
                set bar [expr {$y+$side*($w/2.0+0.22)}]
                rect metal2 [expr {$x-0.255}] [expr {$bar-0.145}] [expr {$x+0.255}] [expr {$bar+0.145}]
                rect metal2 [expr {$x-0.255}] [expr {min($bar+$side*0.145, $bar+$side*0.345)}] [expr {$x+0.255}] [expr {max($bar+$side*0.145, $bar+$side*0.345)}]
                rect metal2 [expr {$x+$side*0.155}] [expr {$y-0.4*$w+0.1}] [expr {$x+$side*0.405}] [expr {$y+0.4*$w-0.1}]
            }
        }
    }
    rect via2 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
    lift [expr {$x-$tap}] $y [expr {$x-$arm}] -0.45
    track_tap $left [expr {$x-$arm}] $y
    lift [expr {$x+$tap}] $y [expr {$x+$arm}] 0.45
    track_tap $right [expr {$x+$arm}] $y
    rect metal3 [expr {$x-0.25}] [expr {$g1-0.05}] [expr {$x+0.25}] [expr {$g1+0.25}]
    via 3 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
    track_tap $gate $x [expr {$g1+0.1}]
    set column [expr {$x-$half-1.06}]
    lift $ring $yb $column -0.3
    track_tap $bulk $column $yb
}

# BIAS ROW
# One row under the tail, Metal5 tracks under the row, one per net
set row_y -52
set track_y {}
set track_x {}
set k 0
foreach net {vss vdd iref vcasc pbias xref xcopy vmid vb en tail} {
    dict set track_y $net [expr {-58 - 1.5*$k}]
    dict set track_x $net {}
    incr k
}

single sg13_lv_pmos 1 2 -50 $row_y {vss vmid vb vb}
single sg13_lv_nmos 1 0.13 -44 $row_y {iref vmid xref vss}
single sg13_lv_nmos 2 0.5 -38 $row_y {iref vcasc xref vss}
single sg13_lv_nmos 2 0.5 -32 $row_y {xref iref vss vss}
single sg13_lv_nmos 2 0.5 -16 $row_y {xcopy iref vss vss}
single sg13_lv_nmos 2 0.5 -10 $row_y {pbias vcasc xcopy vss}
single sg13_lv_nmos 2 0.13 -5 $row_y {pbias vmid xcopy vss}
single sg13_lv_nmos 1 2 6 $row_y {vcasc vcasc vss vss}
single sg13_lv_pmos 4 0.5 12 $row_y {pbias pbias vdd vdd}
single sg13_lv_pmos 4 0.5 18 $row_y {vcasc pbias vdd vdd}
single sg13_lv_pmos 0.5 0.5 32 $row_y {vb pbias vdd vdd}

# start-up switch XM17, tail on the upper bar, vdd on the lower
set m17 [rows sg13_lv_pmos 6 0.13 16 1 44 $row_y viagl 100]
foreach dx {-3 3} {
    bar_tap $m17 $row_y lower [expr {44+$dx}]
    track_tap vdd [expr {44+$dx}] [expr {$row_y-1.0}]
}
foreach dx {-1.5 1.5} {
    bar_tap $m17 $row_y upper [expr {44+$dx}]
    track_tap tail [expr {44+$dx}] [expr {$row_y+1.0}]
}
gate_pad $m17 $row_y bottom 44
track_tap en 44 [expr {$row_y-3.22}]
lift 39.41 [expr {$row_y+0.5}] 38.86 -0.3
track_tap vdd 38.86 [expr {$row_y+0.5}]

# core nets down to the row: vcasc and iref from the left gate straps, tail from
# its strap at x = 14.08, vss from the bus, each in Metal5 over the other Metal4
set bridge_y -45.5
via 4 -21.45 -10.15 -21.15 -9.85
rect metal5 -26.3 -10.3 -21.0 -9.7
rect metal5 -26.3 $bridge_y -25.7 -9.7
via 4 -26.15 [expr {$bridge_y-0.15}] -25.85 [expr {$bridge_y+0.15}]
track_tap vcasc -26 $bridge_y
via 4 -21.45 -35.15 -21.15 -34.85
rect metal5 -21.6 $bridge_y -21.0 -34.7
via 4 -21.45 [expr {$bridge_y-0.15}] -21.15 [expr {$bridge_y+0.15}]
track_tap iref -21.3 $bridge_y
via 4 13.93 -15.15 14.23 -14.85
rect metal5 13.78 -15.3 26.3 -14.7
rect metal5 25.7 $bridge_y 26.3 -14.7
via 4 25.85 [expr {$bridge_y-0.15}] 26.15 [expr {$bridge_y+0.15}]
track_tap tail 26 $bridge_y
track_tap vss 0 $vss_y1

# ring ties of the varactors and the pair come down the edges
track_tap vss -58.5 60
track_tap vss 58.5 2.2

# VARACTOR BIAS RESISTORS
# XRB1 and XRB2 stand at the outer edges, the top end on the bottom plate of
# the coupling capacitor, the bottom end down to the vb track
set rb_y 41.7
foreach side {-1 1} {
    set x [expr {56*$side}]
    device rppd $x $rb_y w 0.5 l 96 bar 0

    # ring to the spine
    set edge [expr {58.5*$side}]
    rect metal1 [expr {min(55.75*$side, $edge+0.2*$side)}] -0.2 [expr {max(55.75*$side, $edge+0.2*$side)}] 0.2
    rect via1 [expr {$edge-0.1}] -0.1 [expr {$edge+0.1}] 0.1
    rect metal2 [expr {$edge-0.2}] -0.2 [expr {$edge+0.2}] 0.2
    rect metal3 [expr {$edge-0.2}] -0.2 [expr {$edge+0.2}] 0.2
    rect via2 [expr {$edge-0.1}] -0.1 [expr {$edge+0.1}] 0.1
    via 3 [expr {$edge-0.1}] -0.1 [expr {$edge+0.1}] 0.1

    # ends
    set top [expr {$rb_y+48.28}]
    rect metal2 [expr {$x-0.2}] [expr {$top-0.2}] [expr {$x+0.2}] [expr {$top+0.2}]
    rect via2 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
    stack 3 5 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
    set edge [expr {51.0*$side}]
    rect metal5 [expr {min($x,$edge)-0.2}] [expr {$top-0.2}] [expr {max($x,$edge)+0.2}] [expr {$top+0.2}]
    set bottom [expr {$rb_y-48.28}]
    rect metal2 [expr {$x-0.2}] [expr {$bottom-0.2}] [expr {$x+0.2}] [expr {$bottom+0.2}]
    rect via2 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
    via 3 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
    track_tap vb $x $bottom
}

# BANK
# Unit MIMs of 3.92 um under the tank rails, hung from TopMetal2 by TopVia2. The
# units of one bit share one Metal5 bottom plate. Rows from the pair upwards:
# bit 3 in two rows, bit 2, bit 1 at the outer two columns, bit 0 at the outer one.
set unit_x {25.5 20 14.5 9}
set bank_rows {3 13 {0 1 2 3} 3 18.5 {0 1 2 3} 2 24.3 {0 1 2 3} 1 30.1 {0 1} 0 35.9 {0}}
foreach side {-1 1} {
    foreach {bit y columns} $bank_rows {
        foreach column $columns {
            set x [expr {-$side*[lindex $unit_x $column]}]
            device cap_cmim $x $y w 3.92 l 3.92
            via 6 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
        }
        set xa [expr {[lindex $unit_x [lindex $columns 0]]+2.56}]
        set xb [expr {[lindex $unit_x [lindex $columns end]]-2.56}]
        rect metal5 [expr {min(-$side*$xa, -$side*$xb)}] [expr {$y-2.56}] [expr {max(-$side*$xa, -$side*$xb)}] [expr {$y+2.56}]
    }
}
rect metal5 -28.06 15.0 -6.44 16.5
rect metal5 6.44 15.0 28.06 16.5

# switches on the axis, bank<n>p on the lower bar, bank<n>n on the upper bar
# bit row of the switch, then the x and y where its plate is taken on each side
set switches {3 14.5 {7.5 13.3} {7.5 15.7} 2 24 {7.5 22.8} {7.5 25.2} 1 32.5 {18.5 31.3} {18.5 31.3} 0 42 {25.5 36} {25.5 36}}
foreach {bit yc left right} $switches {
    set nf [expr {2 << $bit}]
    set dev [rows sg13_lv_nmos 6 0.13 $nf 1 0 $yc]
    set xs [dict get $dev xs]
    gate_pad $dev $yc bottom 0 0
    dict set band_y $bit [expr {$yc-3.22}]

    set x0 [lindex $xs 0]
    bar_tap $dev $yc lower $x0 0.1
    lassign $left px py
    rect metal4 [expr {-$px}] [expr {$yc-1.5}] [expr {$x0+0.15}] [expr {$yc-0.9}]
    rect metal4 [expr {-$px-0.3}] [expr {min($py,$yc-1.5)}] [expr {-$px+0.3}] [expr {max($py,$yc-0.9)}]
    via 4 [expr {-$px-0.15}] [expr {$py-0.15}] [expr {-$px+0.15}] [expr {$py+0.15}]

    set x1 [lindex $xs [expr {$nf-1}]]
    bar_tap $dev $yc upper $x1 0.1
    lassign $right px py
    rect metal4 [expr {$x1-0.15}] [expr {$yc+0.9}] $px [expr {$yc+1.5}]
    rect metal4 [expr {$px-0.3}] [expr {min($py,$yc+0.9)}] [expr {$px+0.3}] [expr {max($py,$yc+1.5)}]
    via 4 [expr {$px-0.15}] [expr {$py-0.15}] [expr {$px+0.15}] [expr {$py+0.15}]
}

# switch rings chained in Metal1 on the axis up to the vss line under the varactors
proc vss_drop {x y1} {
    rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] 60.2
    rect via1 [expr {$x-0.1}] 59.9 [expr {$x+0.1}] 60.1
    rect metal2 [expr {$x-0.2}] 59.8 [expr {$x+0.2}] 60.2
    rect via2 [expr {$x-0.1}] 59.9 [expr {$x+0.1}] 60.1
}
foreach {lower upper} {14.5 24 24 32.5 32.5 42} {
    rect metal1 -0.15 [expr {$lower+3.6}] 0.15 [expr {$upper-3.6}]
}
vss_drop 0 45.6

# bias resistors beside the rails, top end to the bit's plate in Metal5, bottom
# end to the band<n>_n line in Metal3
set bank_res {0 31 35.9 1 33.5 30.1 2 36 24.3 3 38.5 15.75}
foreach side {-1 1} {
    foreach {bit xr yrow} $bank_res {
        set x [expr {$side*$xr}]
        device rppd $x 27 w 0.5 l 38 bar 0
        vss_drop $x 46.95
        set top [expr {27+19.28}]
        rect metal2 [expr {$x-0.2}] [expr {$top-0.2}] [expr {$x+0.2}] [expr {$top+0.2}]
        rect via2 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
        stack 3 5 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
        rect metal5 [expr {$x-0.2}] [expr {$yrow-0.2}] [expr {$x+0.2}] [expr {$top+0.2}]
        set edge [expr {28.0*$side}]
        rect metal5 [expr {min($x,$edge)-0.2}] [expr {$yrow-0.2}] [expr {max($x,$edge)+0.2}] [expr {$yrow+0.2}]
        set bottom [expr {27-19.28}]
        set yn [expr {8.6+0.5*$bit}]
        rect metal2 [expr {$x-0.2}] [expr {$bottom-0.2}] [expr {$x+0.2}] [expr {$bottom+0.2}]
        rect via2 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
        via 3 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
        rect metal4 [expr {$x-0.2}] [expr {$bottom-0.2}] [expr {$x+0.2}] [expr {$yn+0.2}]
        via 3 [expr {$x-0.1}] [expr {$yn-0.1}] [expr {$x+0.1}] [expr {$yn+0.1}]
    }
}

# inverters left of the bank, one block a bit, each with its own Metal5 tracks
# for band, band_n, vdd and vss under it. vdd comes up in Metal4 beside the
# vss spine.
proc track_via {net x} {
    global track_y track_x
    set ty [dict get $track_y $net]
    via 4 [expr {$x-0.15}] [expr {$ty-0.15}] [expr {$x+0.15}] [expr {$ty+0.15}]
    dict lappend track_x $net $x
}
foreach bit {0 1 2 3} {
    set y [expr {15.2+9.2*$bit}]
    dict set track_y band${bit}_n [expr {$y-3.0}]
    dict set track_y band$bit [expr {$y-4.2}]
    dict set track_y vdd$bit [expr {$y-5.4}]
    dict set track_y vss$bit [expr {$y-6.6}]
    single sg13_lv_pmos 2 0.13 -50 $y [list band${bit}_n band$bit vdd$bit vdd$bit]
    single sg13_lv_nmos 1 0.13 -45 $y [list band${bit}_n band$bit vss$bit vss$bit]
    track_via vss$bit -58.5
    track_via vdd$bit -57.8

    set x [expr {-43.5+0.8*$bit}]
    set yl [dict get $band_y $bit]
    track_tap band$bit $x $yl
    via 3 [expr {$x-0.1}] [expr {$yl-0.1}] [expr {$x+0.1}] [expr {$yl+0.1}]
    rect metal3 [expr {$x-0.15}] [expr {$yl-0.1}] 0.25 [expr {$yl+0.1}]

    set x [expr {-53.5-0.8*$bit}]
    set yl [expr {8.6+0.5*$bit}]
    track_tap band${bit}_n $x $yl
    via 3 [expr {$x-0.1}] [expr {$yl-0.1}] [expr {$x+0.1}] [expr {$yl+0.1}]
    rect metal3 [expr {$x-0.15}] [expr {$yl-0.1}] 38.65 [expr {$yl+0.1}]
}
track_tap vdd -57.8 [dict get $track_y vdd3]

# MIM CAPACITORS BELOW THE TRACKS
# Top plate out in TopMetal1 past the bottom plate, down to Metal4; bottom plate by Via4
proc mim {x y size top bottom topx bottomx} {
    device cap_cmim $x $y w $size l $size
    set edge [expr {$y+$size/2.0+0.6}]
    set pad [expr {$edge+2.3}]
    rect metal6 [expr {$topx-1}] [expr {$y+$size/2.0-1.0}] [expr {$topx+1}] [expr {$pad+0.85}]
    via 5 [expr {$topx-0.5}] $pad [expr {$topx+0.5}] [expr {$pad+1.0}]
    via 4 [expr {$topx-0.15}] [expr {$pad+0.35}] [expr {$topx+0.15}] [expr {$pad+0.65}]
    track_tap $top $topx [expr {$pad+0.5}]
    via 4 [expr {$bottomx-0.15}] [expr {$edge-1.3}] [expr {$bottomx+0.15}] [expr {$edge-1.0}]
    track_tap $bottom $bottomx [expr {$edge-1.15}]
}
mim -30 -102 45 vcasc vss -26 -41
mim 15 -88 20 vb vss 15 22

# TRACKS
foreach net [dict keys $track_y] {
    set ty [dict get $track_y $net]
    set xs [lsort -real [dict get $track_x $net]]
    set x1 [expr {[lindex $xs 0]-0.3}]
    if {$net in {vdd en vmid band0 band1 band2 band3}} {set x1 -60}
    rect metal5 $x1 [expr {$ty-0.3}] [expr {[lindex $xs end]+0.3}] [expr {$ty+0.3}]
}

# PORTS
pin tankp metal7 -28.5 92.0 -6.0 96.0
pin tankn metal7 6.0 92.0 28.5 96.0
pin vss metal4 -23.3 -42.6 23.3 -42.0
pin vctrl metal4 -53 61.2 -51 61.8
pin iref metal4 21.05 -39.0 21.55 -38.0
foreach net {vdd en vmid band0 band1 band2 band3} {
    set y [dict get $track_y $net]
    pin $net metal5 -60 [expr {$y-0.3}] -59 [expr {$y+0.3}]
}

select top cell
gds write build/layout/vco.gds
quit -noprompt
