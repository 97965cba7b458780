cellname create vco
load vco
box values 0 0 0 0

# SIZES
set pair_width 6            ;# finger width of XM1 and XM2
set pair_fingers 56         ;# fingers of each
set bank_unit 4.11          ;# side of one bank MIM
set bank_units {1 2 4 8}    ;# units a side for bits 0 to 3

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
# 80 % of the contact so that they clear the gate bars (M2.b). Both bars are
# wider than 0.39 along the whole row, so they face each other across 0.24 (M3.e).
proc rows {gen w l nf m x y args} {
    device $gen $x $y w $w l $l nf $nf m $m guard 1 conn_gates 1 viasrc 80 viadrn 80 {*}$args
    set pitch [expr {$l + 0.38}]
    set half [expr {0.4*$w - 0.1}]
    set rowpitch [expr {$w + 0.94}]
    set upper_foot 0.065      ;# bars 0.24 apart (M3.e)
    set lower_top -0.175
    set centres {}
    for {set r 0} {$r < $m} {incr r} {
        lappend centres [expr {$y + ($r - ($m-1)/2.0)*$rowpitch}]
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pitch}]}
    foreach yc $centres {
        rect metal3 [expr {[lindex $xs 1]-0.1}] [expr {$yc+$upper_foot}] [expr {[lindex $xs [expr {$nf - ($nf+1)%2}]]+0.1}] [expr {$yc+$half}]
        rect metal3 [expr {[lindex $xs 0]-0.1}] [expr {$yc-$half}] [expr {[lindex $xs [expr {$nf - $nf%2}]]+0.1}] [expr {$yc+$lower_top}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [lindex $xs $k]
            if {$k % 2} {
                rect via2 [expr {$xk-0.1}] [expr {$yc+$upper_foot+0.05}] [expr {$xk+0.1}] [expr {$yc+$half-0.05}]
            } else {
                rect via2 [expr {$xk-0.1}] [expr {$yc-$half+0.05}] [expr {$xk+0.1}] [expr {$yc+$lower_top-0.05}]
            }
        }
    }
    set span [expr {$nf/2.0*$pitch}]
    return [dict create centres $centres xs $xs half $half w $w \
        upper_foot $upper_foot lower_top $lower_top \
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
        via 3 [expr {$x-$hw}] [expr {$yc+[dict get $dev upper_foot]+0.05}] [expr {$x+$hw}] [expr {$yc+$half-0.05}]
    } else {
        via 3 [expr {$x-$hw}] [expr {$yc-$half+0.05}] [expr {$x+$hw}] [expr {$yc+[dict get $dev lower_top]-0.05}]
    }
}

# Rectangle and via region between x = side*xa and side*xb, for the two mirrored halves
proc mrect {layer side xa y1 xb y2} {
    rect $layer [expr {min($side*$xa, $side*$xb)}] $y1 [expr {max($side*$xa, $side*$xb)}] $y2
}

proc mvia {n side xa y1 xb y2} {
    via $n [expr {min($side*$xa, $side*$xb)}] $y1 [expr {max($side*$xa, $side*$xb)}] $y2
}

# CROSS-COUPLED PAIR
# XM1 left of the axis on tankp, XM2 mirrored on tankn, one row of pair_fingers
# each. The stripes are contacted over the middle half of the finger only, to
# halve the Metal1 that runs beside the other terminal. Drains are picked up in
# the upper part of that and sources in the lower part, each stripe by its own
# Via1 and Via2 pad. Only the drain plate rises past Metal4, and only above the
# device.
set pair_x 17
set pair_y 0.3
set pair_half [expr {$pair_fingers/2.0*0.51}]
set drain_y1 [expr {$pair_y+0.25}]
set drain_y2 [expr {$pair_y+1.45}]
set source_y1 [expr {$pair_y-2.4}]
set source_y2 [expr {$pair_y-0.25}]
set collector_y1 [expr {$pair_y+4.0}]
set collector_y2 [expr {$pair_y+6.4}]
set drain_inner 4.1
set rail_inner 6.0
set rail_outer 28.5

foreach side {-1 1} {
    set xc [expr {$pair_x*$side}]
    set outer [expr {$side < 0 ? "viagl" : "viagr"}]
    device sg13_lv_nmos $xc $pair_y w $pair_width l 0.13 nf $pair_fingers m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 50 $outer 100

    # stripe pads, drains up and sources down
    for {set k 0} {$k <= $pair_fingers} {incr k} {
        set xk [expr {$xc + ($k - $pair_fingers/2.0)*0.51}]
        if {$k % 2} {
            set y1 [expr {$drain_y1+0.05}]
            set y2 [expr {$drain_y2-0.05}]
        } else {
            set y1 [expr {$pair_y-1.4}]
            set y2 [expr {$source_y2-0.05}]
        }
        rect metal2 [expr {$xk-0.1}] [expr {$y1-0.05}] [expr {$xk+0.1}] [expr {$y2+0.05}]
        rect via1 [expr {$xk-0.1}] $y1 [expr {$xk+0.1}] $y2
        rect via2 [expr {$xk-0.1}] $y1 [expr {$xk+0.1}] $y2
    }

    # drain bar, Metal4 plate from it over the gate bar and ring to the collector
    set first [expr {$pair_x-$pair_half+0.51-0.1}]
    set last [expr {$pair_x+$pair_half-0.51+0.1}]
    mrect metal3 $side $first $drain_y1 $last $drain_y2
    mvia 3 $side [expr {$drain_inner+0.05}] [expr {$drain_y1+0.05}] [expr {$last-0.05}] [expr {$drain_y2-0.05}]
    mrect metal4 $side $drain_inner $drain_y1 $last [expr {$collector_y2+0.05}]

    # collector up to the rail, outside the device
    mvia 4 $side $rail_inner $collector_y1 $rail_outer $collector_y2
    mvia 5 $side $rail_inner $collector_y1 $rail_outer $collector_y2
    mvia 6 $side $rail_inner $collector_y1 $rail_outer $collector_y2

    # outer ring side to the vss spine
    set xr [expr {$pair_x+$pair_half+0.51}]
    mrect via2 $side [expr {$xr-0.1}] 2.1 [expr {$xr+0.1}] 2.3
    mrect metal3 $side [expr {$xr-0.15}] 2.1 58.65 2.3
    mvia 3 $side 58.4 2.1 58.6 2.3
}

# source bar across both devices and the axis in Metal3, with Metal4 on its
# lower part only, away from the drain plate
set source_end [expr {$pair_x+$pair_half+0.1}]
rect metal3 -$source_end $source_y1 $source_end $source_y2
via 3 [expr {-$source_end+0.05}] [expr {$source_y1+0.05}] [expr {$source_end-0.05}] [expr {$pair_y-1.25}]

# Gates cross the axis above the devices. XM1's gate runs right in Metal3 to the
# XM2 plate, XM2's gate rises in Metal4 and runs left in Metal3 above it.
set gate_y [expr {$pair_y+$pair_width/2.0+0.12}]
set cross_a [expr {$pair_y+3.9}]
set cross_b [expr {$pair_y+4.45}]
foreach x {-3.0 3.0} {
    rect metal3 [expr {$x-0.25}] [expr {$gate_y-0.05}] [expr {$x+0.25}] [expr {$gate_y+0.25}]
    rect via2 [expr {$x-0.2}] $gate_y [expr {$x+0.2}] [expr {$gate_y+0.2}]
}
rect metal3 -3.15 [expr {$gate_y-0.05}] -2.85 [expr {$cross_a+0.3}]
rect metal3 -3.15 $cross_a 4.55 [expr {$cross_a+0.3}]
via 3 4.3 [expr {$cross_a+0.05}] 4.5 [expr {$cross_a+0.25}]
via 3 2.8 $gate_y 3.2 [expr {$gate_y+0.2}]
rect metal4 2.75 [expr {$gate_y-0.05}] 3.25 [expr {$cross_b+0.3}]
via 3 2.9 [expr {$cross_b+0.05}] 3.1 [expr {$cross_b+0.25}]
rect metal3 -4.55 $cross_b 3.15 [expr {$cross_b+0.3}]
via 3 -4.5 [expr {$cross_b+0.05}] -4.3 [expr {$cross_b+0.25}]

# The lower gate bars are fed too, through a Metal5 strap from the upper pad, so
# that every finger is driven from both ends.
set gate_low [expr {$pair_y-$pair_width/2.0-0.32}]
foreach x {-3.0 3.0} {
    rect metal3 [expr {$x-0.25}] [expr {$gate_low-0.05}] [expr {$x+0.25}] [expr {$gate_low+0.25}]
    rect via2 [expr {$x-0.2}] $gate_low [expr {$x+0.2}] [expr {$gate_low+0.2}]
    stack 3 5 [expr {$x-0.2}] $gate_low [expr {$x+0.2}] [expr {$gate_low+0.2}]
    stack 3 5 [expr {$x-0.2}] $gate_y [expr {$x+0.2}] [expr {$gate_y+0.2}]
    rect metal5 [expr {$x-0.25}] [expr {$gate_low-0.05}] [expr {$x+0.25}] [expr {$gate_y+0.25}]
}

# TAIL
# XM13 (vcasc) over XM14 (irefq), 300 fingers each in six rows of 50
set tail_x {0 -7.04 7.04 -14.08 14.08}
set ytail_x {-3.52 3.52 -10.56 10.56 -17.6 17.6}
set m13 [rows sg13_lv_nmos 2 0.5 50 6 0 -13 viagl 100 viagr 100]
set m14 [rows sg13_lv_nmos 2 0.5 50 6 0 -33]
set top13 [lindex [dict get $m13 centres] end]
set bottom13 [lindex [dict get $m13 centres] 0]
set top14 [lindex [dict get $m14 centres] end]
set bottom14 [lindex [dict get $m14 centres] 0]

# tail trunk: Metal3 through the pair, Metal4 down over XM13
rect metal3 -0.6 -3.3 0.6 $source_y1
via 3 -0.55 -3.25 0.55 -2.75
foreach x $tail_x {
    rect metal4 [expr {$x-0.25}] [expr {$bottom13-0.7}] [expr {$x+0.25}] [expr {$top13+0.7}]
    foreach yc [dict get $m13 centres] {bar_tap $m13 $yc upper $x}
}
rect metal4 -0.6 [expr {$top13+0.7}] 0.6 $source_y1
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
# XCC1 and XCC2 sit above the bank area. Their varactors stand beside them,
# outside the vss spines, so that no vctrl wiring lies under a bottom plate.
# Each side has 27 two-finger cells in their own rings, four columns by seven
# rows with the top outer place left empty. Each column's gates rise to a
# Metal5 strap, and a Metal5 bus at the middle row takes them to the bottom plate.
set var_columns {62.2 65.6 69.0 72.4}
set var_rows {51.5 59 66.5 74 81.5 89 96.5}
set vss_line 46.9
set vctrl_line 47.55
set var_edge 74.25
set var_l 0.14
set var_pitch [expr {$var_l+0.38}]  ;# stripe pitch of the two-finger cells
foreach side {-1 1} {
    set xc [expr {27*$side}]
    device cap_cmim $xc 72 w 48 l 48
    foreach column $var_columns {
        set rows $var_rows
        if {$column == [lindex $var_columns end]} {set rows [lrange $var_rows 0 end-1]}
        set x [expr {$column*$side}]
        foreach y $rows {
            device sg13_lv_nmos $x $y w 5 l $var_l nf 2 m 1 guard 1 conn_gates 1 viasrc 80 viadrn 80 viagl 100 viagr 100
            foreach dx {-1 1} {
                set xr [expr {$x+$dx*($var_pitch+0.51)}]
                rect via2 [expr {$xr-0.1}] [expr {$y+1.9}] [expr {$xr+0.1}] [expr {$y+2.1}]
                rect metal3 [expr {min($xr-$dx*0.15, $x+$dx*1.85)}] [expr {$y+1.9}] [expr {max($xr-$dx*0.15, $x+$dx*1.85)}] [expr {$y+2.1}]
            }
            foreach dx [list -$var_pitch 0 $var_pitch] {
                rect via2 [expr {$x+$dx-0.1}] [expr {$y-0.6}] [expr {$x+$dx+0.1}] [expr {$y+0.6}]
            }
            mrect metal3 $side [expr {$column-$var_pitch-0.1}] [expr {$y-0.65}] [expr {$column+1.3}] [expr {$y+0.65}]
            mvia 3 $side [expr {$column+1.0}] [expr {$y-0.5}] [expr {$column+1.2}] [expr {$y+0.5}]
            set g1 [expr {$y+2.62}]
            rect metal3 [expr {$x-0.25}] [expr {$g1-0.05}] [expr {$x+0.25}] [expr {$g1+0.25}]
            rect via2 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
            stack 3 5 [expr {$x-0.2}] $g1 [expr {$x+0.2}] [expr {$g1+0.2}]
        }

        # vgp strap up the column, vctrl strap down to the vctrl line
        rect metal5 [expr {$x-0.25}] [expr {[lindex $rows 0]+2.57}] [expr {$x+0.25}] [expr {[lindex $rows end]+2.87}]
        mrect metal4 $side [expr {$column+0.95}] [expr {$vctrl_line-0.15}] [expr {$column+1.25}] [expr {[lindex $rows end]+0.65}]
        mrect metal3 $side [expr {$column+0.55}] [expr {$vctrl_line-0.15}] [expr {$column+1.25}] [expr {$vctrl_line+0.15}]
        mrect via2 $side [expr {$column+1.0}] [expr {$vctrl_line-0.1}] [expr {$column+1.2}] [expr {$vctrl_line+0.1}]
        mvia 3 $side [expr {$column+1.0}] [expr {$vctrl_line-0.1}] [expr {$column+1.2}] [expr {$vctrl_line+0.1}]
    }
    set bus [expr {[lindex $var_rows 3]+2.62}]
    mrect metal5 $side 51.0 [expr {$bus-0.2}] [expr {[lindex $var_columns end]+0.25}] [expr {$bus+0.4}]

    # ring ties: Metal3 in every gap between columns, down to the vss line
    foreach column $var_columns {
        mrect metal3 $side [expr {$column-1.85}] [expr {$vss_line-0.2}] [expr {$column-1.55}] [expr {[lindex $var_rows end]+2.1}]
    }
    mrect metal3 $side [expr {$var_edge-0.3}] [expr {$vss_line-0.2}] $var_edge [expr {[lindex $var_rows end]+2.1}]
    mvia 3 $side 58.4 [expr {$vss_line-0.1}] 58.6 [expr {$vss_line+0.1}]
}

# vss line under the varactors and the bank, vctrl line beside it in Metal2
rect metal3 -$var_edge [expr {$vss_line-0.2}] $var_edge [expr {$vss_line+0.2}]
rect metal2 -$var_edge [expr {$vctrl_line-0.2}] $var_edge [expr {$vctrl_line+0.2}]

# TANK RAILS
# TopMetal2 from the pair's collectors up over the coupling capacitors
foreach side {-1 1} {
    mrect metal7 $side $rail_inner $collector_y1 $rail_outer 96.0
    mvia 6 $side $rail_inner 48.5 $rail_outer 95.5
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
        set side [expr {$x-$half-0.51}]
        set ring [expr {$side-0.45}]
        set yb [expr {$y+0.55}]
        rect metal1 [expr {$side-0.35}] [expr {$yb-0.15}] [expr {$side+0.08}] [expr {$yb+0.15}]
        rect via1 [expr {$side-0.3}] [expr {$yb-0.1}] [expr {$side-0.1}] [expr {$yb+0.1}]
        rect metal2 [expr {$side-0.6}] [expr {$yb-0.15}] [expr {$side-0.05}] [expr {$yb+0.15}]
        if {$l < 0.2} {
            # the gate bars' Metal2 alone is under the Metal2 area
            foreach dy {-1 1} {
                set bar [expr {$y+$dy*($w/2.0+0.22)}]
                rect metal2 [expr {$x-0.255}] [expr {min($bar-$dy*0.145, $bar+$dy*0.345)}] [expr {$x+0.255}] [expr {max($bar-$dy*0.145, $bar+$dy*0.345)}]
            }
        }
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
# A 1.35 um pitch keeps the last track clear of the upper MIM row's top-plate pads.
foreach net {vss vdd iref vcasc vcascq pbias xref xcopy vmid vb en tail irefq vbq vco_fast vco_fast_n} {
    dict set track_y $net [expr {-58 - 1.35*$k}]
    dict set track_x $net {}
    incr k
}

single sg13_lv_pmos 2.2 0.5 -50 $row_y {vss vmid vb vb}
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
track_tap vcascq -26 $bridge_y
via 4 -21.45 -35.15 -21.15 -34.85
rect metal5 -21.6 $bridge_y -21.0 -34.7
via 4 -21.45 [expr {$bridge_y-0.15}] -21.15 [expr {$bridge_y+0.15}]
track_tap irefq -21.3 $bridge_y
via 4 13.93 -15.15 14.23 -14.85
rect metal5 13.78 -15.3 26.3 -14.7
rect metal5 25.7 $bridge_y 26.3 -14.7
via 4 25.85 [expr {$bridge_y-0.15}] 26.15 [expr {$bridge_y+0.15}]
track_tap tail 26 $bridge_y
track_tap vss 0 $vss_y1

# the vss spines come down the edges from the vss line
track_tap vss -58.5 $vss_line
track_tap vss 58.5 $vss_line

# VARACTOR BIAS RESISTORS
# XRB1 and XRB2 stand at the outer edges, the top end on the bottom plate of
# the coupling capacitor, the bottom end down to the vbq track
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
    track_tap vbq $x $bottom
}

# FILTER RESISTORS
# XRT1 to XRT4 (iref to irefq) left of the spine, XRV1 to XRV4 (vb to vbq) right
# of it, four in series with alternate ends joined in Metal3. Both chain ends are
# at the bottom and drop to their tracks. The rings join the spine in Metal1.
proc rppd_end {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
set filter_y -3
set filter_x {61 63.5 66 68.5}
foreach side {-1 1} chain {{iref irefq} {vb vbq}} {
    set top [expr {$filter_y+48.28}]
    set bottom [expr {$filter_y-48.28}]
    foreach xr $filter_x {
        set x [expr {$side*$xr}]
        device rppd $x $filter_y w 0.5 l 96 bar 0
        rppd_end $x $top
        rppd_end $x $bottom
    }
    mrect metal3 $side [lindex $filter_x 0] [expr {$top-0.2}] [lindex $filter_x 1] [expr {$top+0.2}]
    mrect metal3 $side [lindex $filter_x 1] [expr {$bottom-0.2}] [lindex $filter_x 2] [expr {$bottom+0.2}]
    mrect metal3 $side [lindex $filter_x 2] [expr {$top-0.2}] [lindex $filter_x 3] [expr {$top+0.2}]
    foreach xr [list [lindex $filter_x 0] [lindex $filter_x end]] net $chain {
        set x [expr {$side*$xr}]
        via 3 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
        track_tap $net $x $bottom
    }
    mrect metal1 $side 58.7 -0.2 [expr {[lindex $filter_x end]+1.0}] 0.2
}

# XRC1 to XRC4 (vcasc to vcascq) outside the right-hand chain, joined the same way
set cascode_x {71 73.5 76 78.5}
set top [expr {$filter_y+48.28}]
set bottom [expr {$filter_y-48.28}]
foreach x $cascode_x {
    device rppd $x $filter_y w 0.5 l 96 bar 0
    rppd_end $x $top
    rppd_end $x $bottom
}
rect metal3 [lindex $cascode_x 0] [expr {$top-0.2}] [lindex $cascode_x 1] [expr {$top+0.2}]
rect metal3 [lindex $cascode_x 1] [expr {$bottom-0.2}] [lindex $cascode_x 2] [expr {$bottom+0.2}]
rect metal3 [lindex $cascode_x 2] [expr {$top-0.2}] [lindex $cascode_x 3] [expr {$top+0.2}]
foreach x [list [lindex $cascode_x 0] [lindex $cascode_x end]] net {vcasc vcascq} {
    via 3 [expr {$x-0.15}] [expr {$bottom-0.15}] [expr {$x+0.15}] [expr {$bottom+0.15}]
    track_tap $net $x $bottom
}
rect metal1 [expr {[lindex $filter_x end]+1.0}] -0.2 [expr {[lindex $cascode_x end]+1.0}] 0.2

# BANK
# Unit MIMs under the tank rails, hung from TopMetal2 by TopVia2. The units of
# one bit share one Metal5 bottom plate. Rows from the pair upwards, bit 3 first,
# four columns from the outer edge of the rail inwards.
set bank_pitch [expr {$bank_unit+1.58}]
set bank_half [expr {$bank_unit/2.0+0.6}]
set unit_x {}
for {set k 0} {$k < 4} {incr k} {
    lappend unit_x [expr {$rail_outer-0.44-$bank_half-$k*$bank_pitch}]
}
set bank_rows {}
set y [expr {10.44+$bank_half}]
foreach bit {3 2 1 0} {
    set left [lindex $bank_units $bit]
    set first 1
    while {$left > 0} {
        set n [expr {min($left, 4)}]
        set columns {}
        for {set k 0} {$k < $n} {incr k} {lappend columns $k}
        if {!$first} {set y [expr {$y+$bank_pitch}]}
        lappend bank_rows $bit $y $columns
        set left [expr {$left-$n}]
        set first 0
    }
    set y [expr {$y+$bank_unit+1.88}]
}

# plate of each bit: lowest and highest y, inner edge
set plates {}
foreach {bit y columns} $bank_rows {
    set inner [expr {[lindex $unit_x [lindex $columns end]]-$bank_half}]
    if {[dict exists $plates $bit]} {
        lassign [dict get $plates $bit] lo hi
        dict set plates $bit [list $lo [expr {$y+$bank_half}] [expr {min($inner, [lindex [dict get $plates $bit] 2])}]]
    } else {
        dict set plates $bit [list [expr {$y-$bank_half}] [expr {$y+$bank_half}] $inner]
    }
}

set outer_edge [expr {[lindex $unit_x 0]+$bank_half}]
foreach side {-1 1} {
    set previous {}
    foreach {bit y columns} $bank_rows {
        foreach column $columns {
            set x [expr {-$side*[lindex $unit_x $column]}]
            device cap_cmim $x $y w $bank_unit l $bank_unit
            via 6 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
        }
        set xb [expr {[lindex $unit_x [lindex $columns end]]-$bank_half}]
        mrect metal5 [expr {-$side}] $outer_edge [expr {$y-$bank_half}] $xb [expr {$y+$bank_half}]
        if {[llength $previous] && [lindex $previous 0] == $bit} {
            mrect metal5 [expr {-$side}] $outer_edge [lindex $previous 1] $xb $y
        }
        set previous [list $bit $y]
    }
}

# switches on the axis, bank<n>p on the lower bar, bank<n>n on the upper bar
foreach {bit yc} {3 14.5 2 24 1 32.5 0 42} {
    set nf [expr {2 << $bit}]
    set dev [rows sg13_lv_nmos 6 0.13 $nf 1 0 $yc]
    set xs [dict get $dev xs]
    gate_pad $dev $yc bottom 0 0
    dict set band_y $bit [expr {$yc-3.22}]
    lassign [dict get $plates $bit] lo hi inner
    set px [expr {$inner+1.06}]

    set x0 [lindex $xs 0]
    bar_tap $dev $yc lower $x0 0.1
    set py [expr {min(max($yc-1.2, $lo+0.3), $hi-0.3)}]
    rect metal4 [expr {-$px}] [expr {$yc-1.5}] [expr {$x0+0.15}] [expr {$yc-0.9}]
    rect metal4 [expr {-$px-0.3}] [expr {min($py,$yc-1.5)}] [expr {-$px+0.3}] [expr {max($py,$yc-0.9)}]
    via 4 [expr {-$px-0.15}] [expr {$py-0.15}] [expr {-$px+0.15}] [expr {$py+0.15}]

    set x1 [lindex $xs [expr {$nf-1}]]
    bar_tap $dev $yc upper $x1 0.1
    set py [expr {min(max($yc+1.2, $lo+0.3), $hi-0.3)}]
    rect metal4 [expr {$x1-0.15}] [expr {$yc+0.9}] $px [expr {$yc+1.5}]
    rect metal4 [expr {$px-0.3}] [expr {min($py,$yc+0.9)}] [expr {$px+0.3}] [expr {max($py,$yc+1.5)}]
    via 4 [expr {$px-0.15}] [expr {$py-0.15}] [expr {$px+0.15}] [expr {$py+0.15}]
}

# switch rings chained in Metal1 on the axis up to the vss line
proc vss_drop {x y1} {
    global vss_line
    rect metal1 [expr {$x-0.15}] [expr {min($y1, $vss_line-0.2)}] [expr {$x+0.15}] [expr {$vss_line+0.2}]
    rect via1 [expr {$x-0.1}] [expr {$vss_line-0.1}] [expr {$x+0.1}] [expr {$vss_line+0.1}]
    rect metal2 [expr {$x-0.2}] [expr {$vss_line-0.2}] [expr {$x+0.2}] [expr {$vss_line+0.2}]
    rect via2 [expr {$x-0.1}] [expr {$vss_line-0.1}] [expr {$x+0.1}] [expr {$vss_line+0.1}]
}
foreach {lower upper} {14.5 24 24 32.5 32.5 42} {
    rect metal1 -0.15 [expr {$lower+3.6}] 0.15 [expr {$upper-3.6}]
}
vss_drop 0 45.6

# bias resistors beside the rails, top end to the middle of the bit's plate in
# Metal5, bottom end to the band<n>_n line in Metal3
foreach side {-1 1} {
    foreach {bit xr} {0 31 1 33.5 2 36 3 38.5} {
        lassign [dict get $plates $bit] lo hi
        set yrow [expr {($lo+$hi)/2.0}]
        set x [expr {$side*$xr}]
        device rppd $x 27 w 0.5 l 38 bar 0
        vss_drop $x 46.95
        set top [expr {27+19.28}]
        rect metal2 [expr {$x-0.2}] [expr {$top-0.2}] [expr {$x+0.2}] [expr {$top+0.2}]
        rect via2 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
        stack 3 5 [expr {$x-0.15}] [expr {$top-0.15}] [expr {$x+0.15}] [expr {$top+0.15}]
        rect metal5 [expr {$x-0.2}] [expr {$yrow-0.2}] [expr {$x+0.2}] [expr {$top+0.2}]
        mrect metal5 $side [expr {$outer_edge-0.26}] [expr {$yrow-0.2}] [expr {$xr+0.2}] [expr {$yrow+0.2}]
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

# FILTER SWITCHES AND THE VCO_FAST INVERTER
# Small devices in the free places of the bias row
single sg13_lv_nmos 2 0.13 -28.5 $row_y {iref vco_fast irefq vss}
single sg13_lv_nmos 0.5 0.13 -2 $row_y {vco_fast_n vco_fast vss vss}
single sg13_lv_nmos 2 0.13 2 $row_y {vb vco_fast vbq vss}
single sg13_lv_pmos 4 0.13 22 $row_y {vb vco_fast_n vbq vdd}
single sg13_lv_pmos 1 0.13 52 $row_y {vdd vco_fast vco_fast_n vdd}
single sg13_lv_nmos 2 0.13 29 $row_y {vcasc vco_fast vcascq vss}
single sg13_lv_pmos 4 0.13 35.8 $row_y {vcasc vco_fast_n vcascq vdd}

# MIM CAPACITORS BELOW THE TRACKS
# Top plate out in TopMetal1 past the bottom plate, down to Metal4; bottom plate by
# Via4. XCB stands left of the tail, the others in three columns below the
# tracks. The Metal4 drops of the lower rows pass under the upper ones at
# places of their own.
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
mim -41 -28 20 vb vss -47 -35.5
mim -47 -104 41 irefq vss -62.5 -35.5
mim 0 -104 41 irefq vss -13.4 14.6
mim 47 -104 41 irefq vss 28.2 62.5
mim -47 -152 41 irefq vss -54.2 -41.5
mim 0 -152 41 vbq vss -7.8 8.9
mim 47 -152 41 vbq vss 34.5 64
mim -47 -200 41 vbq vss -47 -65.5
mim 0 -200 41 vbq vss -19.4 19.7
mim 47 -202 45 vcascq vss 36.5 65.5

# VB DRIVE ROW
# XMP3 (eight units of XMP2), XMP4, XMP5 (eight units of XMP1) and XMN5 in a row
# of their own at the bottom, with local tracks under it. Each net that the row
# shares with the bias row climbs to its main track at the edge, clear of the
# capacitors' drops.
set drive_y -235
set k 0
foreach net {vss vdd pbias vmid vb vbup vbdn vco_fast vco_fast_n} {
    set key [expr {$net in {vbup vbdn} ? $net : "$net.low"}]
    dict set track_y $key [expr {$drive_y - 6 - 1.5*$k}]
    dict set track_x $key {}
    incr k
}
for {set k 0} {$k < 8} {incr k} {
    single sg13_lv_pmos 0.5 0.5 [expr {-56+4*$k}] $drive_y {vdd.low pbias.low vbup vdd.low}
}
single sg13_lv_pmos 2 0.13 -23 $drive_y {vbup vco_fast_n.low vb.low vdd.low}
for {set k 0} {$k < 8} {incr k} {
    single sg13_lv_pmos 2.2 0.5 [expr {-14+5.5*$k}] $drive_y {vb.low vmid.low vbdn vb.low}
}
single sg13_lv_nmos 2 0.13 32 $drive_y {vbdn vco_fast.low vss.low vss.low}
foreach {net x} {vss -73.5 vdd -72.0 pbias -70.5 vmid 70.5 vb 72.0 vco_fast 73.5 vco_fast_n 67.0} {
    track_tap $net $x [dict get $track_y $net.low]
    track_tap $net.low $x [dict get $track_y $net]
}

# TRACKS
set pin_nets {vdd en vmid iref vco_fast band0 band1 band2 band3}
set track_left {}
foreach net [dict keys $track_y] {
    set ty [dict get $track_y $net]
    set xs [lsort -real [dict get $track_x $net]]
    set x1 [expr {[lindex $xs 0]-0.3}]
    if {$net in $pin_nets} {set x1 [expr {min($x1, -60)}]}
    dict set track_left $net $x1
    rect metal5 $x1 [expr {$ty-0.3}] [expr {[lindex $xs end]+0.3}] [expr {$ty+0.3}]
}

# INNER NET LABELS
# Labels only, no ports, so that the extraction carries the schematic's names for
# the nets that the benches probe and preset
proc tag {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
foreach net {tail vcasc vcascq pbias xref xcopy vb irefq vbq vco_fast_n vbup vbdn band0_n band1_n band2_n band3_n} {
    tag $net metal5 [lindex [lsort -real [dict get $track_x $net]] 0] [dict get $track_y $net]
}
tag ytail metal4 [lindex $ytail_x 0] [expr {($top14+$bottom13)/2.0}]
set bus [expr {[lindex $var_rows 3]+2.72}]
tag vgp metal5 -52.0 $bus
tag vgn metal5 52.0 $bus
foreach bit {0 1 2 3} {
    lassign [dict get $plates $bit] lo hi
    tag bank${bit}p metal5 -29.0 [expr {($lo+$hi)/2.0}]
    tag bank${bit}n metal5 29.0 [expr {($lo+$hi)/2.0}]
}
set filter_top [expr {$filter_y+48.28}]
set filter_bottom [expr {$filter_y-48.28}]
foreach side {-1 1} prefix {irefq vbq} {
    tag ${prefix}1 metal3 [expr {$side*62.25}] $filter_top
    tag ${prefix}2 metal3 [expr {$side*64.75}] $filter_bottom
    tag ${prefix}3 metal3 [expr {$side*67.25}] $filter_top
}
tag vcascq1 metal3 72.25 $filter_top
tag vcascq2 metal3 74.75 $filter_bottom
tag vcascq3 metal3 77.25 $filter_top

# PORTS
pin tankp metal7 -28.5 92.0 -6.0 96.0
pin tankn metal7 6.0 92.0 28.5 96.0
pin vss metal4 -23.3 -42.6 23.3 -42.0
pin vctrl metal2 -$var_edge [expr {$vctrl_line-0.2}] [expr {1.0-$var_edge}] [expr {$vctrl_line+0.2}]
foreach net $pin_nets {
    set y [dict get $track_y $net]
    set x1 [dict get $track_left $net]
    pin $net metal5 $x1 [expr {$y-0.3}] [expr {$x1+1.0}] [expr {$y+0.3}]
}

select top cell
gds write build/layout/vco.gds
quit -noprompt
