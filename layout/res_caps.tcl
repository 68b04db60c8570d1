# res_caps: C_xg, C_dec, C_xf, C_y and R_q of one resonator, drawn for Magic in batch

# sizes
set f_w 5.0
set f_l 1.0
# C_xg units: 29 fingers, 18 a side
set xg_nf 29
# C_dec rows: five cells of 22 fingers
set dec_nf 22
set dec_cells 5
# vdd trunk between C_dec cells
set dec_gap 1.6
set pairs 19
# diffusion off the tap centre; row pairs share a gate strap
set tap_in 0.6
set strap_gap 0.44
# generator's poly beyond the diffusion: open end, gate strap end
set end_poly 0.18
set strap_poly 0.37
set xf_side 61.5
set y_side 53.0
set rq_w 2.0
set rq_l 18.6
set rail_tall 3.0
# x positions: R_q, west trunks, C_xg column
set rq_x 1.7
set west_vss 4.5
set west_vdd 6.5
set col_x0 8.0
set col_gap 1.0
set trunk_wide 1.0
# plate straps off the midline
set y_off 20.0
set bus_off 10.0
# x pins: a TopMetal2 spine over each half of the C_xg column, TopMetal1 under it, 5 um apart
# (TM2.bR); a stack from each unit's Metal2 bar up to TopMetal1, inset from the spine's sides
set spine_gap 5.0
set stack_in 1.5
set stack_half 1.9
# TopMetal1 spines clear of the resonator's supply trunks at the column's ends
set spine_end 4.7
# C_xf plates onto the spines: top plate straps on TopMetal1 over these xp unit pairs, bottom
# plate straps on Metal5 over these xn pairs, one pair on each of the two plates
set xf_top_pairs {12 24}
set xf_bottom_pairs {10 26}

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load res_caps -force
box values 0 0 0 0

set pair_pitch [expr {2 * ($tap_in + $f_w) + $strap_gap}]
set tap0 [expr {$rail_tall + 1.5}]
set mid [expr {$tap0 + $pairs * $pair_pitch / 2.0}]
set top [expr {2.0 * $mid}]
proc tap_y {p} { return [expr {$::tap0 + $p * $::pair_pitch}] }
# row diffusion: even rows on their tap, odd rows under the next
proc row_diff {r} {
    set p [expr {$r / 2}]
    if {$r % 2 == 0} {
        set y0 [expr {[tap_y $p] + $::tap_in}]
    } else {
        set y0 [expr {[tap_y [expr {$p + 1}]] - $::tap_in - $::f_w}]
    }
    return [list $y0 [expr {$y0 + $::f_w}]]
}
proc strap_y {p} { return [expr {[tap_y $p] + $::pair_pitch / 2.0}] }

# one row cell
proc row_cell {name x r nf vias} {
    lassign [row_diff $r] d0 d1
    if {$r % 2 == 0} {
        set orient n
        set y [expr {$d0 - $::end_poly}]
    } else {
        set orient fy
        set y [expr {$d0 - $::strap_poly}]
    }
    return [place $name sg13_lv_nmos $x $y $orient w $::f_w l $::f_l nf $nf guard 0 topc 1 botc 0 \
                conn_gates 1 viagate 0 viasrc $vias viadrn $vias]
}
set strip_pitch [expr {$f_l + 0.38}]

# C_xg column: dummy, 36 units ABBA, dummy
# The dummies' sources and drains join their gate strap: shorted, on vdd.
set col_x1 0
for {set r 0} {$r < 2 * $pairs} {incr r} {
    lassign [row_cell xg_$r $col_x0 $r $xg_nf 100] x0 y0 x1 y1
    set col_x1 $x1
}
set col_wide [expr {$col_x1 - $col_x0}]
set col_mid [expr {($col_x0 + $col_x1) / 2.0}]
set bus(xp) [expr {$col_mid - $bus_off}]
set bus(xn) [expr {$col_mid + $bus_off}]
for {set r 1} {$r < 2 * $pairs - 1} {incr r} {
    set net [expr {($r - 1) % 4 in {0 3} ? "xp" : "xn"}]
    lassign [row_diff $r] d0 d1
    set yc [expr {($d0 + $d1) / 2.0}]
    # Metal2 bar over the unit's strips, down onto its bus
    r m2 [expr {$col_x0 + 0.05}] [expr {$yc - 0.3}] [expr {$col_x1 - 0.05}] [expr {$yc + 0.3}]
    vias 2 3 [expr {$bus($net) - 0.3}] [expr {$yc - 0.2}] [expr {$bus($net) + 0.3}] [expr {$yc + 0.2}]
}
foreach r [list 0 [expr {2 * $pairs - 1}]] {
    lassign [row_diff $r] d0 d1
    set ends [expr {$r % 2 == 0 ? [list [expr {$d1 - 0.1}] [expr {$d1 + 0.2}]] : [list [expr {$d0 - 0.2}] [expr {$d0 + 0.1}]]}]
    for {set k 0} {$k <= $xg_nf} {incr k} {
        set xk [expr {$col_x0 + 0.15 + $k * $strip_pitch}]
        r m1 [expr {$xk - 0.13}] [lindex $ends 0] [expr {$xk + 0.13}] [lindex $ends 1]
    }
}

# x buses on Metal3 over the column
lassign [row_diff 1] bus_y0
lassign [row_diff [expr {2 * $pairs - 2}]] - bus_y1
foreach net {xp xn} {
    r m3 [expr {$bus($net) - 0.5}] $bus_y0 [expr {$bus($net) + 0.5}] $bus_y1
}

# C_dec rows, strips onto their tap
set dec_x0 [expr {$col_x1 + $col_gap}]
set dec_x1 0
set cell_x {}
for {set r 0} {$r < 2 * $pairs} {incr r} {
    lassign [row_diff $r] d0 d1
    set p [expr {$r / 2}]
    if {$r % 2 == 0} {
        set ends [list [expr {[tap_y $p] + 0.15}] [expr {$d0 + 0.12}]]
    } else {
        set ends [list [expr {$d1 - 0.12}] [expr {[tap_y [expr {$p + 1}]] - 0.15}]]
    }
    set x $dec_x0
    set cell_x {}
    for {set c 0} {$c < $dec_cells} {incr c} {
        lassign [row_cell dec_${r}_$c $x $r $dec_nf 0] x0 y0 x1 y1
        lappend cell_x $x0 $x1
        for {set k 0} {$k <= $dec_nf} {incr k} {
            set xk [expr {$x0 + 0.15 + $k * $strip_pitch}]
            r m1 [expr {$xk - 0.13}] [lindex $ends 0] [expr {$xk + 0.13}] [lindex $ends 1]
        }
        set dec_x1 $x1
        set x [expr {$x1 + $dec_gap}]
    }
}
# trunks: vdd in the gaps, vss over the cells
set gap_vdd {}
set cell_vss {}
foreach {x0 x1} $cell_x {
    lappend cell_vss [expr {($x0 + $x1) / 2.0}]
    if {$x1 < $dec_x1} { lappend gap_vdd [expr {$x1 + $dec_gap / 2.0}] }
}
set east_vdd [expr {$dec_x1 + 1.5}]
set east_vss [expr {$east_vdd + 2.0}]
set right [expr {$east_vss + 3.0}]

# taps: vss, trunk to trunk
set tap_x0 [expr {$west_vss - $trunk_wide / 2.0}]
set tap_x1 [expr {$east_vss + $trunk_wide / 2.0}]
for {set p 0} {$p <= $pairs} {incr p} {
    set t [tap_y $p]
    r m1 $tap_x0 [expr {$t - 0.15}] $tap_x1 [expr {$t + 0.15}]
    r psd $tap_x0 [expr {$t - 0.22}] $tap_x1 [expr {$t + 0.22}]
    r psc [expr {$tap_x0 + 0.07}] [expr {$t - 0.08}] [expr {$tap_x1 - 0.07}] [expr {$t + 0.08}]
    foreach x [list $west_vss {*}$cell_vss $east_vss] {
        vias 1 2 [expr {$x - 0.3}] [expr {$t - 0.1}] [expr {$x + 0.3}] [expr {$t + 0.1}]
    }
}

# gate straps: vdd
for {set p 0} {$p < $pairs} {incr p} {
    set s [strap_y $p]
    r m1 [expr {$west_vdd - 0.35}] [expr {$s - 0.08}] [expr {$col_x0 + 0.3}] [expr {$s + 0.08}]
    r m1 [expr {$col_x1 - 0.3}] [expr {$s - 0.08}] [expr {$dec_x0 + 0.3}] [expr {$s + 0.08}]
    r m1 [expr {$dec_x1 - 0.3}] [expr {$s - 0.08}] [expr {$east_vdd + 0.35}] [expr {$s + 0.08}]
    foreach x $gap_vdd {
        r m1 [expr {$x - $dec_gap / 2.0 - 0.3}] [expr {$s - 0.08}] [expr {$x + $dec_gap / 2.0 + 0.3}] [expr {$s + 0.08}]
    }
    foreach x [list $west_vdd {*}$gap_vdd $east_vdd] {
        vias 1 2 [expr {$x - 0.3}] [expr {$s - 0.1}] [expr {$x + 0.3}] [expr {$s + 0.1}]
    }
}

# rails and trunks: vss south, vdd north
r m4 0 0 $right $rail_tall
r m4 0 [expr {$top - $rail_tall}] $right $top
set trunk_y0 0.5
set trunk_y1 [expr {$top - 0.5}]
foreach x [list $west_vss {*}$cell_vss $east_vss] {
    r m2 [expr {$x - $trunk_wide / 2.0}] $trunk_y0 [expr {$x + $trunk_wide / 2.0}] [expr {[tap_y $pairs] + 0.3}]
    vias 2 4 [expr {$x - 0.3}] 0.8 [expr {$x + 0.3}] [expr {$rail_tall - 0.8}]
}
foreach x [list $west_vdd {*}$gap_vdd $east_vdd] {
    r m2 [expr {$x - $trunk_wide / 2.0}] [expr {[strap_y 0] - 0.3}] [expr {$x + $trunk_wide / 2.0}] $trunk_y1
    vias 2 4 [expr {$x - 0.3}] [expr {$top - $rail_tall + 0.8}] [expr {$x + 0.3}] [expr {$top - 0.8}]
}

# R_q on the midline, ends on Metal4 stubs to the x buses
# The generator's own vias reach Metal2, so the stacks start there.
place rq rppd 0 0 n w $rq_w l $rq_l bar 0 guard 0
select cell rq
lassign [box values] bx0 by0 bx1 by1
move to [snap [expr {$rq_x - ($bx1 - $bx0) / 2.0}]]um [snap [expr {$mid - ($by1 - $by0) / 2.0}]]um
lassign [at rq/R1] r1x r1y
lassign [at rq/R2] r2x r2y
foreach {net x y} [list xp $r1x $r1y xn $r2x $r2y] {
    vias 2 4 [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x + 0.7}] [expr {$y + 0.1}]
    r m4 0 [expr {$y - 0.5}] [expr {$bus($net) + 0.5}] [expr {$y + 0.5}]
    vias 3 4 [expr {$bus($net) - 0.3}] [expr {$y - 0.3}] [expr {$bus($net) + 0.3}] [expr {$y + 0.3}]
    set pin_y($net) $y
}

# C_xf and C_y over C_dec, on the midline
# The generator stops at 30 um a side unless told otherwise; MIM.g allows 75 um.
lassign [place cxf cap_cmim 0 0 n w $xf_side l $xf_side nx 1 ny 2 wmax 75 lmax 75] bx0 by0 bx1 by1
set xf_x0 [expr {$dec_x0 + 1.0}]
select cell cxf
move to ${xf_x0}um [snap [expr {$mid - ($by1 - $by0) / 2.0}]]um
lassign [place cy cap_cmim 0 0 n w $y_side l $y_side nx 1 ny 2 wmax 75 lmax 75] bx0 by0 bx1 by1
set y_x1 [expr {$dec_x1 - 1.0}]
select cell cy
move to [snap [expr {$y_x1 - ($bx1 - $bx0)}]]um [snap [expr {$mid - ($by1 - $by0) / 2.0}]]um

# x spines over the C_xg column
# The switch current reaches the x node here: every unit's bar rises on its own stack to the
# spine of its node, so that no unit hangs on the 1 um bus. The spines are the x pins, which
# the resonator's port lines meet at the column's vdd end.
set spine(xp) [list $col_x0 [expr {$col_mid - $spine_gap / 2.0}]]
set spine(xn) [list [expr {$col_mid + $spine_gap / 2.0}] $col_x1]
set units(xp) {}
set units(xn) {}
for {set r 1} {$r < 2 * $pairs - 1} {incr r} {
    set net [expr {($r - 1) % 4 in {0 3} ? "xp" : "xn"}]
    lassign [row_diff $r] d0 d1
    lappend units($net) $r [expr {($d0 + $d1) / 2.0}]
}
lassign [row_diff 1] first_d0
lassign [row_diff [expr {2 * $pairs - 2}]] - last_d1
set m6_y0 [expr {$first_d0 - 1.0}]
set m6_y1 [expr {$top - $spine_end}]
# C_xf straps: each spans its unit pair, the xp ones cross the xn spine, which breaks for them
proc pair_span {r grow} {
    lassign [row_diff $r] a0 a1
    lassign [row_diff [expr {$r + 1}]] b0 b1
    return [list [expr {($a0 + $a1) / 2.0 - $::stack_half - $grow}] [expr {($b0 + $b1) / 2.0 + $::stack_half + $grow}]]
}
set xn_breaks {}
foreach r $xf_top_pairs {
    lassign [pair_span $r 0.32] y0 y1
    lappend xn_breaks [expr {$y0 - 1.64}] [expr {$y1 + 1.64}]
}
foreach net {xp xn} {
    lassign $spine($net) sx0 sx1
    r m7 $sx0 $m6_y0 $sx1 $top
    set cuts_y [list $m6_y0 $m6_y1]
    if {$net eq "xn"} { set cuts_y [list $m6_y0 {*}$xn_breaks $m6_y1] }
    foreach {y0 y1} $cuts_y {
        r m6 $sx0 $y0 $sx1 $y1
        r via6 [expr {$sx0 + 0.5}] [expr {$y0 + 0.5}] [expr {$sx1 - 0.5}] [expr {$y1 - 0.5}]
    }
}
# unit stacks, Metal2 to TopMetal1
# xp's unit under R_q's xn stub keeps its stack from Metal3 up clear of the stub.
set rq_clear [expr {$pin_y(xn) + 0.5 + 0.3}]
foreach net {xp xn} {
    lassign $spine($net) sx0 sx1
    set kx0 [expr {$sx0 + $stack_in}]
    set kx1 [expr {$sx1 - $stack_in}]
    set stacks($net) {}
    foreach {r yc} $units($net) {
        set ky0 [expr {$yc - $stack_half}]
        set ky1 [expr {$yc + $stack_half}]
        set up0 $ky0
        if {$net eq "xp" && $ky0 < $pin_y(xn) + 0.5 + 0.25 && $ky1 > $pin_y(xn) - 0.5 - 0.25} {
            set up0 $rq_clear
        }
        set broken 0
        if {$net eq "xn"} {
            foreach {b0 b1} $xn_breaks {
                if {$ky1 + 0.32 > $b0 && $ky0 - 0.32 < $b1} { set broken 1 }
            }
        }
        if {$broken} { error "res_caps: xn unit $r under a C_xf strap" }
        vias 2 3 $kx0 $ky0 $kx1 $ky1
        vias 3 6 $kx0 $up0 $kx1 $ky1
        lappend stacks($net) [expr {$kx1 - $kx0}] [expr {$ky1 - $ky0}] [expr {$ky1 - $up0}]
    }
}
# R_q's xn end onto the xn spine as well
r m4 [expr {$bus(xn) - 0.5}] [expr {$pin_y(xn) - 0.5}] [expr {[lindex $spine(xn) 1] - $stack_in}] [expr {$pin_y(xn) + 0.5}]
vias 4 6 [expr {[lindex $spine(xn) 0] + $stack_in}] [expr {$pin_y(xn) - 0.45}] [expr {[lindex $spine(xn) 1] - $stack_in}] [expr {$pin_y(xn) + 0.45}]

# C_xf top plate to xp: TopMetal1 from the xp spine across the xn spine's breaks
foreach r $xf_top_pairs {
    lassign [pair_span $r 0.32] y0 y1
    r m6 [lindex $spine(xp) 0] $y0 [expr {$xf_x0 + 6.0}] $y1
}
# C_xf bottom plate to xn: Metal5 from the xn stacks onto the plate's edge
foreach r $xf_bottom_pairs {
    lassign [pair_span $r 0.05] y0 y1
    r m5 [expr {[lindex $spine(xn) 0] + $stack_in - 0.05}] $y0 [expr {$xf_x0 + 0.3}] $y1
}

# C_y plates out east
set y [expr {$mid + $y_off}]
r m6 [expr {$y_x1 - 6.0}] [expr {$y - 1.0}] $right [expr {$y + 1.0}]
set y [expr {$mid - $y_off}]
r m5 [expr {$y_x1 - 0.3}] [expr {$y - 1.0}] [expr {$right - 0.3}] [expr {$y + 1.0}]
vias 5 6 [expr {$right - 2.0}] [expr {$y - 0.7}] [expr {$right - 0.6}] [expr {$y + 0.7}]
r m6 [expr {$right - 2.4}] [expr {$y - 1.0}] $right [expr {$y + 1.0}]

# ports
foreach net {xp xn} {
    pin $net m7 {*}[lindex $spine($net) 0] [expr {$top - 2.0}] [lindex $spine($net) 1] $top
}
pin yp m6 [expr {$right - 2.0}] [expr {$mid + $y_off - 1.0}] $right [expr {$mid + $y_off + 1.0}]
pin yn m6 [expr {$right - 2.0}] [expr {$mid - $y_off - 1.0}] $right [expr {$mid - $y_off + 1.0}]
pin vdd m4 0 [expr {$top - $rail_tall}] $right $top
pin vss m4 0 0 $right $rail_tall

# landing resistance: each x pin down its spine and stacks to the units' bars
# The spine is fed at the pin and its units draw the current off evenly: the lead to the last
# unit, then a third of the units' span. Where the xn spine's TopMetal1 breaks, TopMetal2 carries
# alone the share of the units beyond the break.
foreach net {xp xn} {
    lassign $spine($net) sx0 sx1
    set wide [expr {$sx1 - $sx0}]
    set ys [lmap {r yc} $units($net) {set yc}]
    set first [tcl::mathfunc::min {*}$ys]
    set last [tcl::mathfunc::max {*}$ys]
    seg $net m7 [expr {$top - 1.0 - $m6_y1}] $wide 1.0
    seg $net {m7 m6} [expr {$m6_y1 - $last}] $wide 1.0
    seg $net {m7 m6} [expr {($last - $first) / 3.0}] $wide 1.0
    if {$net eq "xn"} {
        foreach {b0 b1} $xn_breaks {
            set beyond [llength [lmap y $ys {if {$y < $b0} {set y} else continue}]]
            set share [expr {double($beyond) / [llength $ys]}]
            seg $net m7 [expr {$b1 - $b0}] $wide $share
            seg $net {m7 m6} [expr {$b0 - $b1}] $wide $share
        }
    }
    cut $net via6 [cuts via6 [expr {$wide - 1.0}] [expr {$m6_y1 - $m6_y0 - 1.0}]] 1.0
    set count [expr {[llength $stacks($net)] / 3}]
    foreach {kw kh ku} $stacks($net) {
        cut $net via2 [cuts via2 $kw $kh] [expr {1.0 / $count}]
        foreach via {via3 via4 via5} { cut $net $via [cuts $via $kw $ku] [expr {1.0 / $count}] }
    }
    set land_units($net) $count
}
set report [open $out/res_caps_wires.txt w]
puts $report "# metal and vias from each x pin along its spine and down its unit stacks to the C_xg units' Metal2 bars, ohm, typical and high metal corner"
foreach net {xp xn} {
    puts $report [format "x_land_ohm_%s = %.4f" $net $strap(typ,$net)]
    puts $report [format "x_land_ohm_high_%s = %.4f" $net $strap(max,$net)]
}
close $report
foreach net {xp xn} {
    puts [format "res_caps: %s spine %.2f um wide, %d unit stacks, landing %.4f ohm at the high corner" \
        $net [expr {[lindex $spine($net) 1] - [lindex $spine($net) 0]}] $land_units($net) $strap(max,$net)]
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "res_caps: %.2f x %.2f um, origin %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0]
gds write $out/res_caps_magic.gds
for {set i 1} {$i <= [feedback count]} {incr i} { feedback find $i; puts "res_caps: [feedback why] at [box values]" }
quit -noprompt
