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
        set odd [lrange $xs 1 end]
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
    set rows_pair($side) [list \
        [rows sg13_lv_nmos 2 0.13 84 1 $xc [lindex $pair_y 0]] \
        [rows sg13_lv_nmos 2 0.13 83 1 $xc [lindex $pair_y 1]]]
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
set m13 [rows sg13_lv_nmos 2 0.5 50 6 0 -13]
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
}

# VARACTORS AND THEIR COUPLING CAPACITORS
# XCC1 and XCC2 sit above the bank area with their varactors underneath, so the
# gate of each varactor rises straight to the bottom plate. TopMetal1 is the tank side.
set var_y 72
set var_rows {}
foreach side {-1 1} {
    set xc [expr {27*$side}]
    device cap_cmim $xc $var_y w 48 l 48
    set dev [rows sg13_lv_nmos 5 0.13 18 3 $xc $var_y]
    foreach yc [dict get $dev centres] {
        foreach dx {-3.8 0 3.8} {
            set x [expr {$xc+$dx}]
            lassign [gate_pad $dev $yc top $x] g1 g2
            via 4 [expr {$x-0.2}] $g1 [expr {$x+0.2}] $g2
        }
        foreach dx {-1.9 1.9} {
            bar_tap $dev $yc upper [expr {$xc+$dx}]
            bar_tap $dev $yc lower [expr {$xc+$dx}]
        }
    }
    set c [dict get $dev centres]
    foreach dx {-1.9 1.9} {
        set x [expr {$xc+$dx}]
        rect metal4 [expr {$x-0.25}] 61.2 [expr {$x+0.25}] [expr {[lindex $c end]+1.9}]
    }
}
rect metal4 -53 61.2 53 61.8

# TANK RAILS
# TopMetal2 from the pair plates up over the coupling capacitors
foreach side {-1 1} {
    set xa [expr {min(6.0*$side, 28.5*$side)}]
    set xb [expr {max(6.0*$side, 28.5*$side)}]
    rect metal7 $xa $pair_bottom $xb 96.0
    via 6 $xa 48.5 $xb 95.5
}

# PORTS
pin tankp metal7 -28.5 92.0 -6.0 96.0
pin tankn metal7 6.0 92.0 28.5 96.0
pin vss metal4 -23.3 -42.6 23.3 -42.0
pin vctrl metal4 -53 61.2 -51 61.8
pin iref metal4 21.05 -39.0 21.55 -38.0

select top cell
gds write build/layout/vco.gds
quit -noprompt
