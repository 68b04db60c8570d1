# rfcore: switch bank, phase generator, LO drivers and gate bias, drawn for Magic in batch

# sizes
set sw_w 4.0
set sw_l 0.13
set sw_nf 14
set col_pitch 8.5
set spine_h 10.0
# Metal2 to Metal5 of the rf_sw spine stop short of its edge, away from the bb finger ends
set spine_inset {m2 0.5 m3 2.5 m4 2.5 m5 0.0 m6 0.0}
set block_extra 4.0
set join_wide 12.0
# TopVia2 pad under each bb column at its join: nine rows of cuts
set join_pad 17.62
set col_half 3.25
# The bb columns are 5 um wide between their 6.5 um TopVia2 pads. Their 2 um gaps run on for more
# than 50 um, where TM2.bR wants 5 um of space beside any line wider than 5 um.
set column_w 5.0
set pad_extra 1.5

# lo_driver: stages {wp nfp wn nfn}, the rsil in the second stage's pull-up, C_c side, R_B
# rp_l alone sets the rsil's length; the chain is drawn around it.
set stages {{16 4 12 3} {28 7 24 6} {80 20 32 8} {120 30 56 14}}
set rp_stage 1
set rp_w 2.0
set rp_l 22.4
set cc_side 27.5
set rb_w 2.0
set rb_l 14.4

# phase_gen NOR2: {w nf}
set nor_p {64 16}
set nor_n {11.1 3}

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

# switch_bank: ABCD DCBA above and below the rf_sw spine
units microns
load switch_bank -force
box values 0 0 0 0
set row_paths {0 1 2 3 3 2 1 0}
set unit_args [list w $sw_w l $sw_l nf $sw_nf guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 metal_surround 0]
set half [expr {$spine_h / 2.0}]
set m2_edge [expr {$half - [dict get $spine_inset m2]}]

lassign [place unit_t0 sg13_lv_nmos 0 $half n {*}$unit_args] ux1 uy1 ux2 uy2
set unit_wide [expr {$ux2 - $ux1}]
set unit_tall [expr {$uy2 - $uy1}]
set gap [expr {$col_pitch - $unit_wide}]
set bank_x0 [expr {-4.0 * $col_pitch + $gap / 2.0}]
set bank_x1 [expr {-$bank_x0}]

for {set c 0} {$c < 8} {incr c} {
    set x [expr {$bank_x0 + $c * $col_pitch}]
    set col_x($c) [expr {$x + $unit_wide / 2.0}]
    if {$c > 0} {
        place unit_t$c sg13_lv_nmos $x $half n {*}$unit_args
    } else {
        select cell unit_t0
        move to ${x}um ${half}um
    }
    place unit_b$c sg13_lv_nmos $x [expr {-$half - $unit_tall}] fy {*}$unit_args
}

# finger geometry
lassign [at unit_t0/D0] strip_x0 strip_y
lassign [at unit_t0/S1] strip_x1
set strip_pitch [expr {$strip_x1 - $strip_x0}]
lassign [at unit_t0/G] - gate_y
set strip_in [expr {$strip_x0 - $bank_x0}]
set diff_half [expr {$sw_w / 2.0}]

# gate zone: shielded tracks, then the substrate tap
set zone {}
set y 0.35
foreach kind {shield track shield track shield track shield track} {
    set wide [expr {$kind eq "track" ? 0.36 : 0.2}]
    lappend zone $kind $y [expr {$y + $wide}]
    set y [expr {$y + $wide + 0.25}]
}
set tap_lo $y
set tap_hi [expr {$y + 0.3}]
set zone_out [expr {$tap_hi + 0.07}]

# unit wiring
# Metal1 on the fingers is drawn here, no wider than its contacts or vias (metal_surround 0,
# no generator vias): the rf_sw-to-bb finger sidewall is most of C_rf's wiring share. The
# rf_sw fingers carry Metal1 alone over the diffusion, widened under the spine for two via
# columns; the bb fingers carry a full Via1 column to Metal2.
set block_in [expr {$strip_y + $diff_half + 0.19}]
set block_out [expr {$gate_y + $zone_out + $block_extra}]
set pad_out [expr {$block_out + $pad_extra}]
set finger_end 1.93
for {set c 0} {$c < 8} {incr c} {
    set path [lindex $row_paths $c]
    set x [expr {$bank_x0 + $c * $col_pitch}]
    set jumper [expr {$c < 4 ? $x - $gap / 2.0 : $x + $unit_wide + $gap / 2.0}]
    set track [expr {$gate_y + ([lindex $zone [expr {6 * $path + 4}]] + [lindex $zone [expr {6 * $path + 5}]]) / 2.0}]
    foreach s {1 -1} {
        for {set k 0} {$k <= $sw_nf} {incr k} {
            set xk [expr {$x + $strip_in + $k * $strip_pitch}]
            if {$k % 2} {
                r m1 [expr {$xk - 0.08}] 0 [expr {$xk + 0.08}] [expr {$s * ($strip_y + $finger_end)}]
                r m1 [expr {$xk - 0.32}] 0 [expr {$xk + 0.32}] [expr {$s * ($half - 0.15)}]
                r via1 [expr {$xk - 0.31}] [expr {$s * 0.1}] [expr {$xk + 0.31}] [expr {$s * ($m2_edge - 0.2)}]
            } else {
                r m1 [expr {$xk - 0.105}] [expr {$s * ($strip_y - $finger_end)}] [expr {$xk + 0.105}] [expr {$s * ($strip_y + $finger_end)}]
                r via1 [expr {$xk - 0.105}] [expr {$s * ($strip_y - $finger_end + 0.05)}] [expr {$xk + 0.105}] [expr {$s * ($strip_y + $finger_end - 0.05)}]
                r m2 [expr {$xk - 0.105}] [expr {$s * ($strip_y - $finger_end)}] [expr {$xk + 0.105}] [expr {$s * $block_in}]
            }
        }
        set bx0 [expr {$x + $strip_in - 0.1}]
        set bx1 [expr {$x + $strip_in + $sw_nf * $strip_pitch + 0.1}]
        vias 2 5 [expr {$bx0 + 0.05}] [expr {$s * ($block_in + 0.05)}] [expr {$bx1 - 0.05}] [expr {$s * ($block_out - 0.05)}]
        r via5 [expr {$col_x($c) - 2.93}] [expr {$s * ($block_in + 0.05)}] [expr {$col_x($c) + 2.93}] [expr {$s * ($block_out - 0.05)}]
        r via6 [expr {$col_x($c) - $col_half}] [expr {$s * $block_in}] [expr {$col_x($c) + $col_half}] [expr {$s * $pad_out}]

        r m1 $col_x($c) [expr {$s * ($gate_y - 0.08)}] $jumper [expr {$s * ($gate_y + 0.08)}]
        vias 1 2 [expr {$jumper - 0.1}] [expr {$s * $gate_y - 0.1}] [expr {$jumper + 0.1}] [expr {$s * $gate_y + 0.1}]
        r m2 [expr {$jumper - 0.15}] [expr {$s * $gate_y}] [expr {$jumper + 0.15}] [expr {$s * $track}]
        vias 1 2 [expr {$jumper - 0.1}] [expr {$s * $track - 0.1}] [expr {$jumper + 0.1}] [expr {$s * $track + 0.1}]
    }

    # strap figures, both units
    set block_tall [expr {$block_out - $block_in - 0.1}]
    set block_wide [expr {$bx1 - $bx0 - 0.1}]
    set rf_fingers [expr {$sw_nf / 2}]
    set bb_fingers [expr {$sw_nf / 2 + 1}]
    set rf_cuts [expr {$rf_fingers * [cuts via1 0.62 [expr {$m2_edge - 0.3}]]}]
    set bb_cuts [expr {$bb_fingers * [cuts via1 0.21 [expr {2 * $finger_end - 0.1}]]}]
    set pad_cuts [cuts via6 [expr {2 * $col_half}] [expr {$pad_out - $block_in}]]
    foreach unit {top bottom} {
        seg $path m1 [expr {$sw_w / 3.0 + $strip_y - $finger_end - $half + 0.15}] [expr {0.16 * $rf_fingers}] 0.25
        seg $path m1 [expr {($m2_edge - 0.15) / 3.0 + $half - $m2_edge}] [expr {0.64 * $rf_fingers}] 0.25
        cut $path via1 $rf_cuts 0.25
        cut $path via1 $bb_cuts 0.25
        seg $path {m1 m2} [expr {$sw_w / 3.0}] [expr {0.2 * $bb_fingers}] 0.25
        seg $path m2 0.22 [expr {0.2 * $bb_fingers}] 0.25
        foreach via {via2 via3 via4} { cut $path $via [cuts $via $block_wide $block_tall] 0.25 }
        cut $path via5 [cuts via5 5.86 $block_tall] 0.25
        cut $path via6 $pad_cuts 0.25
    }
}

# tracks, shields and taps
# Every track runs the bank's full width, so the four gate lines stay equally long.
set west_jumper [expr {$bank_x0 - $gap / 2.0}]
set east_jumper [expr {$bank_x1 + $gap / 2.0}]
set riser_x(0) [expr {$west_jumper - 0.8}]
set riser_x(2) [expr {$west_jumper - 1.6}]
set riser_x(1) [expr {$east_jumper + 0.8}]
set riser_x(3) [expr {$east_jumper + 1.6}]
set shield_x(west) [expr {$west_jumper - 2.4}]
set shield_x(east) [expr {$east_jumper + 2.4}]
set zone_x0 [expr {$shield_x(west) - 0.35}]
set zone_x1 [expr {$shield_x(east) + 0.35}]
foreach s {1 -1} {
    foreach {kind lo hi} $zone {
        r m1 $zone_x0 [expr {$s * ($gate_y + $lo)}] $zone_x1 [expr {$s * ($gate_y + $hi)}]
    }
    r m1 $zone_x0 [expr {$s * ($gate_y + $tap_lo)}] $zone_x1 [expr {$s * ($gate_y + $tap_hi)}]
    r psd $zone_x0 [expr {$s * ($gate_y + $tap_lo - 0.07)}] $zone_x1 [expr {$s * ($gate_y + $tap_hi + 0.07)}]
    r psc [expr {$zone_x0 + 0.07}] [expr {$s * ($gate_y + $tap_lo + 0.07)}] [expr {$zone_x1 - 0.07}] [expr {$s * ($gate_y + $tap_hi - 0.07)}]
}

# shield risers
set tap_mid [expr {$gate_y + ($tap_lo + $tap_hi) / 2.0}]
foreach side {west east} {
    set x $shield_x($side)
    r m2 [expr {$x - 0.15}] [expr {-$tap_mid}] [expr {$x + 0.15}] $tap_mid
    foreach s {1 -1} {
        foreach {kind lo hi} $zone {
            if {$kind ne "shield"} continue
            set y [expr {$s * ($gate_y + ($lo + $hi) / 2.0)}]
            vias 1 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        vias 1 2 [expr {$x - 0.1}] [expr {$s * $tap_mid - 0.1}] [expr {$x + 0.1}] [expr {$s * $tap_mid + 0.1}]
    }
}

# gate risers and feed pads
set feed_y [expr {$pad_out + 3.0}]
foreach path {0 1 2 3} {
    set x $riser_x($path)
    set s [expr {$path < 2 ? 1 : -1}]
    set track [expr {$gate_y + ([lindex $zone [expr {6 * $path + 4}]] + [lindex $zone [expr {6 * $path + 5}]]) / 2.0}]
    set far [expr {$gate_y + ([lindex $zone 22] + [lindex $zone 23]) / 2.0}]
    r m2 [expr {$x - 0.15}] [expr {-$s * $far}] [expr {$x + 0.15}] [expr {$s * $feed_y}]
    foreach t {1 -1} {
        vias 1 2 [expr {$x - 0.1}] [expr {$t * $track - 0.1}] [expr {$x + 0.1}] [expr {$t * $track + 0.1}]
    }
    set feed($path) [list $x [expr {$s * $feed_y}]]
    vias 2 6 [expr {$x - 0.55}] [expr {$s * $feed_y - 0.55}] [expr {$x + 0.55}] [expr {$s * $feed_y + 0.55}]
}

# rf_sw spine: Metal2 to TopMetal1, the pin on TopMetal1 west of the bank
set exit_x0 [expr {$zone_x0 - 5.0}]
set spine_layers {m2 m3 m4 m5 m6}
set spine_tall {}
foreach layer $spine_layers {
    set edge($layer) [expr {$half - [dict get $spine_inset $layer]}]
    lappend spine_tall [expr {2 * $edge($layer)}]
}
foreach layer {m2 m3 m4 m5} { r $layer $bank_x0 [expr {-$edge($layer)}] $bank_x1 $edge($layer) }
foreach via {via2 via3 via4} lower {m2 m3 m4} upper {m3 m4 m5} {
    set y [expr {min($edge($lower), $edge($upper)) - 0.05}]
    r $via [expr {$bank_x0 + 0.05}] [expr {-$y}] [expr {$bank_x1 - 0.05}] $y
}
set via5_y [expr {$edge(m5) - 0.35}]
r via5 [expr {$bank_x0 + 0.35}] [expr {-$via5_y}] [expr {$bank_x1 - 0.35}] $via5_y
r m6 $exit_x0 [expr {-$half}] $bank_x1 $half
foreach path {0 1 2 3} {
    set near $col_x($path)
    set far $col_x([expr {7 - $path}])
    seg $path m6 [expr {$bank_x0 - $exit_x0 - 1.0}] $spine_h 1.0
    seg $path $spine_layers [expr {$near - $bank_x0}] $spine_tall 1.0
    seg $path $spine_layers [expr {$far - $near}] $spine_tall 0.5
    # TopVia1 between the bank's edge and the path's own column carries it all
    cut $path via5 [cuts via5 [expr {$near - $bank_x0 + $unit_wide / 2.0 - 0.7}] [expr {2 * $via5_y}]] 1.0
}

# bb: TopMetal2 columns across the spine, TopMetal1 joins below the bank, each pin on its join
# The columns cross the rf_sw spine on TopMetal2, the layer farthest from it. Under each column
# the join's TopVia2 pad reaches further down, beside the inner paths' joins.
set join_pitch [expr {$join_wide + 2.0}]
set column_top $pad_out
set join_top [expr {-$column_top - 2.0}]
foreach path {0 1 2 3} {
    set near $path
    set far [expr {7 - $path}]
    set jy1 [expr {$join_top - $path * $join_pitch}]
    set jy0 [expr {$jy1 - $join_wide}]
    set py0 [expr {$jy1 - $join_pad}]
    set nx0 [expr {$col_x($near) - $col_half}]
    set nx1 [expr {$col_x($near) + $col_half}]
    foreach c [list $near $far] {
        r m7 [expr {$col_x($c) - $column_w / 2.0}] $column_top [expr {$col_x($c) + $column_w / 2.0}] $jy1
        r via6 [expr {$col_x($c) - $col_half}] $py0 [expr {$col_x($c) + $col_half}] $jy1
    }
    r m6 $nx0 $jy0 [expr {$col_x($far) + $col_half}] $jy1
    r m7 $nx0 [expr {$py0 - 2.0}] $nx1 $py0
    set bb_pin($path) [list $nx0 [expr {$py0 - 2.0}] $nx1 $jy1]

    # each column: over the top unit's pad, across the spine, over the bottom unit's pad (a quarter
    # of the path's current), then on to its join (half)
    set unit_y [expr {($block_in + $pad_out) / 2.0}]
    set pad_y [expr {($py0 + $jy1) / 2.0}]
    set column_wide [expr {2 * $col_half}]
    set pad_half [expr {$unit_y - $block_in}]
    foreach c [list $near $far] {
        foreach {length wide share} [list $pad_half $column_wide 0.25 [expr {2 * $block_in}] $column_w 0.25 \
                                          $pad_half $column_wide 0.25 [expr {$pad_out - $unit_y}] $column_wide 0.5 \
                                          [expr {-$pad_out - $jy1}] $column_w 0.5 [expr {$jy1 - $pad_y}] $column_wide 0.5] {
            seg $path m7 $length $wide $share
        }
        cut $path via6 [cuts via6 $column_wide $join_pad] 0.5
    }
    seg $path m6 [expr {$col_x($far) - $col_x($near)}] $join_wide 0.5
    seg $path m7 1.0 $column_wide 1.0
}

# lo_chain: input west, drv east
# The second stage's NMOS drains (stage2) and PMOS drains (stage2_p) have bars of their own
# under and over the output bar's place, with the rsil between them under the chain.
load lo_chain -force
box values 0 0 0 0
set n_top 7.0
set out_lo 7.7
set out_hi 8.5
set n_bar {7.22 7.57}
set p_bar {7.82 8.3}
set p_bottom 9.0
set vdd_lo_y 13.7
set vdd_hi_y 14.5
set last_stage [expr {[llength $stages] - 1}]

set x 0.0
set chain_in [list $x [expr {($out_lo + $out_hi) / 2.0}]]
set i 0
foreach stage $stages {
    lassign $stage wp nfp wn nfn
    set fp [expr {double($wp) / $nfp}]
    set fn [expr {double($wn) / $nfn}]
    set split [expr {$i == $rp_stage}]
    set n_end [expr {$split ? [lindex $n_bar 1] : $out_lo}]
    set p_end [expr {$split ? [lindex $p_bar 0] : $out_hi}]
    set mos_p [list w $fp l 0.13 nf $nfp guard 0 topc 0 botc 1 conn_gates 1 viagate 0]
    set mos_n [list w $fn l 0.13 nf $nfn guard 0 topc 1 botc 0 conn_gates 1 viagate 0]
    set link $x
    set x0 [expr {$link + 0.6}]
    set last $x0
    foreach {name device args centre} [list mp$i sg13_lv_pmos $mos_p [expr {$p_bottom + $fp / 2.0}] \
                                            mn$i sg13_lv_nmos $mos_n [expr {$n_top - $fn / 2.0}]] {
        lassign [place_strips $name $device $x0 $centre {*}$args] pitch gy
        set dev_pitch($device) $pitch
        set nf [expr {$device eq "sg13_lv_pmos" ? $nfp : $nfn}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            if {$k % 2 == 0 && $device eq "sg13_lv_pmos"} { r m1 [expr {$xk - 0.15}] $centre [expr {$xk + 0.15}] $vdd_lo_y }
            if {$k % 2 == 0 && $device eq "sg13_lv_nmos"} { r m1 [expr {$xk - 0.15}] $centre [expr {$xk + 0.15}] 0.8 }
            if {$k % 2 == 1 && $device eq "sg13_lv_pmos"} { r m2 [expr {$xk - 0.1}] $centre [expr {$xk + 0.1}] $p_end }
            if {$k % 2 == 1 && $device eq "sg13_lv_nmos"} { r m2 [expr {$xk - 0.1}] $centre [expr {$xk + 0.1}] $n_end }
        }
        r m1 [expr {$link - 0.15}] [expr {$gy - 0.08}] $x0 [expr {$gy + 0.08}]
        set gate($device) $gy
        set dev_end($device) [expr {$x0 + $nf * $pitch}]
        set last [expr {max($last, $dev_end($device))}]
    }
    r m1 [expr {$link - 0.15}] [expr {$gate(sg13_lv_nmos) - 0.08}] [expr {$link + 0.15}] [expr {$gate(sg13_lv_pmos) + 0.08}]

    if {$split} {
        # stage2 onto the next link and down to the rsil, stage2_p down from a middle drain
        set x [expr {$last + 0.6}]
        lassign $n_bar lo hi
        r m2 [expr {$x0 - 0.1}] $lo [expr {$x + 0.15}] $hi
        set n_mid [expr {($lo + $hi) / 2.0}]
        r via1 [expr {$x - 0.1}] [expr {$n_mid - 0.1}] [expr {$x + 0.1}] [expr {$n_mid + 0.1}]
        r via2 [expr {$x - 0.1}] [expr {$n_mid - 0.1}] [expr {$x + 0.1}] [expr {$n_mid + 0.1}]
        set rp_x $x
        set rp_n_top [expr {$n_mid + 0.15}]
        lassign $p_bar lo hi
        r m2 [expr {$x0 - 0.1}] $lo [expr {$dev_end(sg13_lv_pmos) + 0.1}] $hi
        set rp_p_x [expr {$x0 + (2 * ($nfp / 4) + 1) * $dev_pitch(sg13_lv_pmos)}]
        r via2 [expr {$rp_p_x - 0.1}] [expr {$lo + 0.14}] [expr {$rp_p_x + 0.1}] [expr {$hi - 0.14}]
        set rp_p_top [expr {$hi - 0.09}]
    } elseif {$i == $last_stage} {
        # drv: the output bar, and a pad east of the NMOS up to Metal5
        set drv_x0 [expr {$dev_end(sg13_lv_nmos) + 0.6}]
        set x [expr {max($last, $drv_x0 + 1.4) + 0.6}]
        r m2 [expr {$x0 - 0.1}] $out_lo [expr {$last + 0.1}] $out_hi
        vias 2 5 [expr {$drv_x0 + 0.1}] 3.0 [expr {$drv_x0 + 1.3}] [expr {$out_hi - 0.05}]
        set chain_drv [list [expr {$drv_x0 + 0.7}] 5.0]
    } else {
        set x [expr {$last + 0.6}]
        r m2 [expr {$x0 - 0.1}] $out_lo [expr {$x + 0.15}] $out_hi
        vias 1 2 [expr {$x - 0.1}] [expr {$out_lo + 0.1}] [expr {$x + 0.1}] [expr {$out_hi - 0.1}]
    }
    incr i
}

# rails, taps, well
set chain_x1 [expr {$x + 0.6}]
r m1 -0.5 0 $chain_x1 0.8
r psd -0.4 0.15 [expr {$chain_x1 - 0.1}] 0.65
r psc -0.3 0.3 [expr {$chain_x1 - 0.2}] 0.5
r m1 -0.5 $vdd_lo_y $chain_x1 $vdd_hi_y
r nsd -0.4 13.85 [expr {$chain_x1 - 0.1}] 14.35
r nsc -0.3 14.0 [expr {$chain_x1 - 0.2}] 14.2
r nwell -0.8 8.4 [expr {$chain_x1 + 0.3}] 14.9

# rsil under the chain: stage2 at the west head, below the link; stage2_p on Metal2 to the east head
set rp_top -1.3
set rp_line {-1.1 -0.8}
place rp rsil 0 -60 cw w $rp_w l $rp_l bar 0 guard 0
lassign [at rp/R1] r1x
lassign [at rp/R2] r2x
select cell rp
lassign [box values] bx0 by0 bx1 by1
move to [snap [expr {$rp_x - (min($r1x, $r2x) - $bx0)}]]um [snap [expr {$rp_top - ($by1 - $by0)}]]um
lassign [at rp/R1] r1x r1y
lassign [at rp/R2] r2x r2y
set west [expr {min($r1x, $r2x)}]
set east [expr {max($r1x, $r2x)}]
if {$east + 0.5 > $chain_x1} { error "rsil of l $rp_l reaches past the chain's east end" }
vias 2 3 [expr {$west - 0.1}] [expr {$r1y - 0.3}] [expr {$west + 0.1}] [expr {$r1y + 0.3}]
r m3 [expr {$west - 0.15}] [expr {$r1y - 0.3}] [expr {$west + 0.15}] $rp_n_top
lassign $rp_line lo hi
r m3 [expr {$rp_p_x - 0.15}] [expr {$lo - 0.05}] [expr {$rp_p_x + 0.15}] $rp_p_top
r via2 [expr {$rp_p_x - 0.1}] [expr {$lo + 0.05}] [expr {$rp_p_x + 0.1}] [expr {$hi - 0.05}]
r m2 [expr {$rp_p_x - 0.15}] $lo [expr {$east + 0.145}] $hi
r m2 [expr {$east - 0.145}] $r1y [expr {$east + 0.145}] $hi

# lo_driver tile, north-west copy, gate feed at the origin
load lo_driver -force
set chain_dx [expr {-4.5 - $chain_x1}]
set chain_dy -8.0
# p bus over the chain, top shield 4.5 um up, its drops at most 7 um west of the chain's input
set bus_dy [expr {$chain_dy + 16.6}]
set bus_out 7.0
box values 0 0 0 0
getcell lo_chain child 0 0 parent ${chain_dx}um ${chain_dy}um
set tile_in [list [expr {[lindex $chain_in 0] + $chain_dx}] [expr {[lindex $chain_in 1] + $chain_dy}]]
set tile_vss [list [expr {$chain_dx - 0.5}] $chain_dy [expr {$chain_dy + 0.8}]]
set tile_vdd [list [expr {$chain_dx - 0.5}] [expr {$chain_dy + $vdd_lo_y}] [expr {$chain_dy + $vdd_hi_y}]]

# R_B
# R1 sits as high as the vgb line under the p bus allows, so that R2 clears the vss link.
set rb_x -2.5
set rb_top 8.1
place rb rppd 0 30 n w $rb_w l $rb_l bar 0 guard 0
lassign [at rb/R1] r1x r1y
select cell rb
lassign [box values] bx0 by0
move to [snap [expr {$bx0 + $rb_x - $r1x}]]um [snap [expr {$by0 + $rb_top - $r1y}]]um
lassign [at rb/R1] r1x r1y
lassign [at rb/R2] r2x r2y
r m2 [expr {$r2x - 0.15}] [expr {$r2y - 0.15}] 0.15 [expr {$r2y + 0.15}]
r m2 -0.15 0 0.15 [expr {$r2y + 0.15}]
vias 2 4 [expr {$r1x - 0.4}] [expr {$r1y - 0.1}] [expr {$r1x + 0.4}] [expr {$r1y + 0.1}]
set tile_vgb [list $r1x $r1y]

# C_c
# One plate over the p bus, its east edge by the feed. A single plate gets no TopMetal1 tabs from
# the generator, so the gate riser lands on the top plate itself.
set cap_y [expr {$bus_dy + 5.0}]
lassign [place cc cap_cmim 0 40 n w $cc_side l $cc_side] cx0 cy0 cx1 cy1
set cap_wide [expr {$cx1 - $cx0}]
set cap_tall [expr {$cy1 - $cy0}]
set cap_x1 -1.0
set cap_x0 [expr {$cap_x1 - $cap_wide}]
select cell cc
move to [snap $cap_x0]um ${cap_y}um
set plate_y [expr {$cap_y + 0.8}]
set join_y [expr {$plate_y + 1.64}]

# gate riser onto the top plate, drv riser
r m6 [expr {$cap_x1 - 0.9}] $plate_y 0.82 $join_y
r m6 -0.82 0 0.82 $join_y
lassign $chain_drv drv_x drv_y
set drv_x [expr {$drv_x + $chain_dx}]
r m5 [expr {$drv_x - 0.7}] [expr {$drv_y + $chain_dy - 0.7}] [expr {$drv_x + 0.7}] [expr {$cap_y + 0.5}]

# west edge of the tile and its p bus
set tile_x0 [expr {min($cap_x0, [lindex $tile_in 0] - $bus_out)}]

# nor2: link A west, link B east
load nor2 -force
box values 0 0 0 0
lassign $nor_p wp nfp
lassign $nor_n wn nfn
set fp [expr {double($wp) / $nfp}]
set fn [expr {double($wn) / $nfn}]
set mos_p [list w $fp l 0.13 nf $nfp guard 0 topc 0 botc 1 conn_gates 1 viagate 0]
set mos_n [list w $fn l 0.13 nf $nfn guard 0 topc 1 botc 0 conn_gates 1 viagate 0]
set n_top 5.0
set nor_out_lo 5.8
set nor_out_hi 6.6
set pa_bottom 7.2
set stack_lo [expr {$pa_bottom + $fp + 0.4}]
set stack_hi [expr {$stack_lo + 0.8}]
set pb_bottom [expr {$stack_hi + 0.8}]
set nor_vdd_lo [expr {$pb_bottom + $fp + 0.7}]
set nor_vdd_hi [expr {$nor_vdd_lo + 0.8}]
set x0 0.9
set nor_a_x 0.3

# devices: strip 0, centre, even and odd strips
set devices [list \
    mpb sg13_lv_pmos $x0 [expr {$pb_bottom + $fp / 2.0}] {m1 vdd} {m2 stack_top} \
    mpa sg13_lv_pmos $x0 [expr {$pa_bottom + $fp / 2.0}] {m2 stack_bottom} {m2 out_top} \
    mna sg13_lv_nmos $x0 [expr {$n_top - $fn / 2.0}] {m1 vss} {m2 out_bottom} \
    mnb sg13_lv_nmos [expr {$x0 + $nfn * 0.51 + 0.9}] [expr {$n_top - $fn / 2.0}] {m1 vss} {m2 out_bottom}]
set ends [dict create vdd $nor_vdd_lo stack_top $stack_hi stack_bottom $stack_lo out_top $nor_out_hi out_bottom $nor_out_lo vss 0.8]
set right 0.0
foreach {name device sx0 centre even odd} $devices {
    set args [expr {$device eq "sg13_lv_pmos" ? $mos_p : $mos_n}]
    set nf [expr {$device eq "sg13_lv_pmos" ? $nfp : $nfn}]
    lassign [place_strips $name $device $sx0 $centre {*}$args] pitch gy
    set nor_gy($name) $gy
    set nor_gx($name) [list $sx0 [expr {$sx0 + $nf * $pitch}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$sx0 + $k * $pitch}]
        lassign [expr {$k % 2 ? $odd : $even}] layer end
        set half_w [expr {$layer eq "m1" ? 0.15 : 0.1}]
        r $layer [expr {$xk - $half_w}] $centre [expr {$xk + $half_w}] [dict get $ends $end]
    }
    set right [expr {max($right, $sx0 + $nf * $pitch)}]
}
set nor_b_x [expr {$right + 0.65}]
set nor_out_x [expr {([lindex $nor_gx(mna) 1] + [lindex $nor_gx(mnb) 0]) / 2.0}]

# gate links
r m1 [expr {$nor_a_x - 0.15}] [expr {$nor_gy(mpa) - 0.08}] [lindex $nor_gx(mpa) 0] [expr {$nor_gy(mpa) + 0.08}]
r m1 [expr {$nor_a_x - 0.15}] [expr {$nor_gy(mna) - 0.08}] [lindex $nor_gx(mna) 0] [expr {$nor_gy(mna) + 0.08}]
r m1 [lindex $nor_gx(mpb) 1] [expr {$nor_gy(mpb) - 0.08}] [expr {$nor_b_x + 0.15}] [expr {$nor_gy(mpb) + 0.08}]
r m1 [lindex $nor_gx(mnb) 1] [expr {$nor_gy(mnb) - 0.08}] [expr {$nor_b_x + 0.15}] [expr {$nor_gy(mnb) + 0.08}]
r m1 [expr {$nor_a_x - 0.15}] [expr {$nor_gy(mna) - 0.08}] [expr {$nor_a_x + 0.15}] [expr {$nor_gy(mpa) + 0.08}]
r m1 [expr {$nor_b_x - 0.15}] [expr {$nor_gy(mnb) - 0.08}] [expr {$nor_b_x + 0.15}] [expr {$nor_gy(mpb) + 0.08}]
set nor_a_y [expr {($nor_gy(mna) + $nor_gy(mpa)) / 2.0}]
set nor_b_y [expr {$pa_bottom + $fp / 2.0}]
vias 1 4 [expr {$nor_a_x - 0.1}] [expr {$nor_a_y - 0.1}] [expr {$nor_a_x + 0.1}] [expr {$nor_a_y + 0.1}]
vias 1 4 [expr {$nor_b_x - 0.1}] [expr {$nor_b_y - 0.1}] [expr {$nor_b_x + 0.1}] [expr {$nor_b_y + 0.1}]

# bars, rails, taps, well
r m2 [expr {$x0 - 0.1}] $nor_out_lo [expr {$right + 0.1}] $nor_out_hi
r m2 [expr {$x0 - 0.1}] $stack_lo [expr {$right + 0.1}] $stack_hi
vias 2 4 [expr {$nor_out_x - 0.15}] [expr {$nor_out_lo + 0.1}] [expr {$nor_out_x + 0.15}] [expr {$nor_out_hi - 0.1}]
set nor_wide [expr {$nor_b_x + 0.6}]
r m1 0 0 $nor_wide 0.8
r psd 0 0.15 $nor_wide 0.65
r psc 0.2 0.3 [expr {$nor_wide - 0.2}] 0.5
r m1 0 $nor_vdd_lo $nor_wide $nor_vdd_hi
r nsd 0 [expr {$nor_vdd_lo + 0.15}] $nor_wide [expr {$nor_vdd_hi - 0.15}]
r nsc 0.2 [expr {$nor_vdd_lo + 0.3}] [expr {$nor_wide - 0.2}] [expr {$nor_vdd_hi - 0.3}]
r nwell -0.3 [expr {$nor_out_hi + 0.1}] [expr {$nor_wide + 0.3}] [expr {$nor_vdd_hi + 0.4}]

# phase_gen: NOR2 NOR0 | NOR1 NOR3
load phase_gen -force
box values 0 0 0 0
set nor_wide [snap $nor_wide]
set nor_inputs {0 {lo_in lo_qp} 1 {lo_qn lo_in} 2 {lo_ip lo_qn} 3 {lo_qp lo_ip}}
set nor_at {2 {-2 {}} 0 {-1 {}} 1 {1 h} 3 {2 h}}
foreach {nor spot} $nor_at {
    lassign $spot slot orient
    set sign [expr {$orient eq "" ? 1 : -1}]
    set ox [expr {$slot * $nor_wide}]
    box values 0 0 0 0
    getcell nor2 {*}$orient child 0 0 parent ${ox}um 0um
    set link_x($nor,A) [expr {$ox + $sign * $nor_a_x}]
    set link_x($nor,B) [expr {$ox + $sign * $nor_b_x}]
    set pg_out_x($nor) [expr {$ox + $sign * $nor_out_x}]
}
set pg_x0 [expr {-2 * $nor_wide}]
set pg_x1 [expr {2 * $nor_wide}]

set lo_order {lo_qn lo_qp lo_in lo_ip}
set y [expr {$nor_vdd_hi + 0.9}]
set lo_zone_lo $y
foreach name [concat $lo_order shield] {
    r m3 [expr {$pg_x0 - 1.5}] $y [expr {$pg_x1 + 0.6}] [expr {$y + 0.5}]
    vias 2 3 [expr {$pg_x1 + 0.2}] [expr {$y + 0.1}] [expr {$pg_x1 + 0.4}] [expr {$y + 0.4}]
    set y [expr {$y + 1.0}]
    if {$name eq "shield"} break
    r m3 [expr {$pg_x0 - 1.5}] $y [expr {$pg_x1 + 0.5}] [expr {$y + 1.0}]
    set lo_line($name) [list $y [expr {$y + 1.0}]]
    set y [expr {$y + 1.5}]
}
set lo_zone_hi [expr {$y - 0.5}]
r m2 [expr {$pg_x1 + 0.15}] 0 [expr {$pg_x1 + 0.45}] $lo_zone_hi
vias 1 2 [expr {$pg_x1 + 0.2}] 0.3 [expr {$pg_x1 + 0.4}] 0.5
r m1 [expr {$pg_x1 - 0.2}] 0 [expr {$pg_x1 + 0.5}] 0.8

foreach {nor inputs} $nor_inputs {
    foreach pin {A B} name $inputs {
        set x $link_x($nor,$pin)
        set stop [expr {$pin eq "A" ? $nor_a_y : $nor_b_y}]
        r m4 [expr {$x - 0.15}] $stop [expr {$x + 0.15}] $lo_zone_hi
        lassign $lo_line($name) y0 y1
        r via3 [expr {$x - 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.1}] [expr {$y1 - 0.1}]
    }
}

# gate_bias: NMOS row, a channel of Metal3 net tracks, PMOS row; rhigh segments east of the
# rows, C1 to C3 under the channel, C4 over the PMOS row; the replica M8 beside the bank's east end
# Each drain, gate and off-rail source rises to its net's track, PMOS on Metal2 and NMOS and the
# passives on Metal4, so that no two risers meet. The 9.6 pF of C4 and the 2 mm of rhigh do not
# fit between the east drivers, so the cell reaches east of the core.
load gate_bias -force
box values 0 0 0 0

# devices {name w l nf d_net g_net s_net}; M3/M4 and M11/M12 sit in wells of their own
set gb_pmos {
    {M1 16 1 4 ibg ibg vdd} {M23 2 1 1 cascode_bias ibg vdd} {M2 4 1 1 copy_tail ibg vdd}
    {M7 32 1 8 vrep ibg vdd} {M10 16 1 4 tail ibg vdd} {M19 8 0.5 2 pmos_mirror pmos_mirror vdd}
    {M20 24 0.5 6 out_gate pmos_mirror vdd} {M21 192 0.13 48 vgb out_gate vdd}
    {M3 10 1 2 sink_gate vcm copy_tail} {M4 10 1 2 copy_mirror vcm_copy copy_tail}
    {M11 20 0.5 4 ref_mirror ref tail} {M12 20 0.5 4 fb_mirror fb tail}
}
set gb_nmos {
    {M5 4 1 1 sink_gate copy_mirror vss} {M6 4 1 1 copy_mirror copy_mirror vss}
    {M9 64 1 8 vcm_copy sink_gate vss} {M13 4 0.5 1 ref_mirror ref_mirror vss}
    {M14 4 0.5 1 fb_mirror fb_mirror vss} {M16 4 0.5 1 ref_cascode ref_mirror vss}
    {M15 12 0.5 3 cascode_source fb_mirror vss} {M22 32 0.5 8 vgb ref_mirror vss}
    {M25 2 0.5 1 cascode_stack cascode_stack vss} {M17 8 0.13 2 pmos_mirror cascode_bias ref_cascode}
    {M18 24 0.13 6 out_gate cascode_bias cascode_source} {M24 8 0.13 1 cascode_bias cascode_bias cascode_stack}
}
# rhigh {name plus minus segments length}, all w 0.5; both ends of each chain at the bottom
set gb_res {
    {R2 vrep ref 2 64.2} {R3 ref vss 8 93.5} {R4 ref vss 2 49.0}
    {R6 vdd fb 8 93.5} {R7 fb vss 2 49.0} {R5 vgb fb 2 64.2}
}
# cap_cmim {name plus minus side}
set gb_caps {{C3 fb vgb 9} {C1 sink_gate miller 20} {C2 ref vss 25}}
set gb_nets {vss vcm_copy vrep copy_mirror sink_gate vcm copy_tail ibg cascode_bias tail
             ref ref_mirror ref_cascode fb fb_mirror pmos_mirror out_gate cascode_source
             cascode_stack vgb miller vdd}

# block frame: east trunk of the core plus a lane for the feeds from the replica
set east_trunk [expr {-($riser_x(2) + $tile_x0 - 3.2)}]
set gbx [expr {$east_trunk + 14.0}]
# as low as the bb pins, which C2 then ends level with
set gb_ntop -19.5
# vss comes in from the bank's east shield between the bank and the south-east driver
set gb_vss_y -6.9
set track_pitch 0.56
set ch0 [expr {$gb_ntop + 1.1}]
foreach net $gb_nets {
    set gb_track($net) [expr {$ch0 + [lsearch $gb_nets $net] * $track_pitch}]
    set taps($net) {}
}
set ch1 [expr {$ch0 + [llength $gb_nets] * $track_pitch}]
set gb_pbottom [expr {$ch1 + 1.3}]
set n_rail [expr {$gb_ntop - 8.0 - 2.0}]
set p_rail [expr {$gb_pbottom + 5.0 + 1.2}]

# MOS rows
set well_x {}
foreach row {p n} {
    set x [expr {$gbx + 1.0}]
    set well ""
    foreach device [set gb_${row}mos] {
        lassign $device name w l nf d_net g_net s_net
        set f [expr {double($w) / $nf}]
        set kind [expr {$row eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set contacts [expr {$row eq "p" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        set dev_well [expr {$row eq "p" ? $s_net : ""}]
        if {$row eq "p" && $dev_well ne $well} {
            if {$well ne ""} { set x [expr {$x + 3.5}] }
            lappend well_x $dev_well $x
            set well $dev_well
        }
        set centre [expr {$row eq "p" ? $gb_pbottom + $f / 2.0 : $gb_ntop - $f / 2.0}]
        set x0 [expr {$x + 0.9}]
        lassign [place $name $kind $x0 60 n w $f l $l nf $nf guard 0 {*}$contacts conn_gates 1 viagate 0] bx0 by0
        lassign [strips $name] sx sy pitch gy
        select cell $name
        move to [snap [expr {$bx0 + $x0 - $sx}]]um [snap [expr {$by0 + $centre - $sy}]]um
        lassign [strips $name] sx sy pitch gy
        set x_end [expr {$x0 + $nf * $pitch}]
        set sgn [expr {$row eq "p" ? 1 : -1}]
        set inner [expr {$row eq "p" ? $gb_pbottom : $gb_ntop}]
        set outer [expr {$inner + $sgn * $f}]
        set rail [expr {$row eq "p" ? $p_rail : $n_rail}]
        set on_rail [expr {$s_net eq ($row eq "p" ? "vdd" : "vss")}]
        set dbar [expr {$row eq "p" ? [list [expr {$inner - 1.1}] [expr {$inner - 0.7}]] : [list [expr {$inner + 0.22}] [expr {$inner + 0.57}]]}]
        set sbar [list [expr {$outer + $sgn * 0.45}] [expr {$outer + $sgn * 0.75}]]
        set rail_edge [expr {$row eq "p" ? $rail : $rail + 0.8}]

        # strips: drains to the bar on the channel side, sources outwards
        set drain_x {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            if {$k % 2} {
                r m2 [expr {$xk - 0.1}] $centre [expr {$xk + 0.1}] [lindex $dbar [expr {$row eq "p" ? 1 : 0}]]
                lappend drain_x $xk
            } else {
                r m1 [expr {$xk - 0.15}] $centre [expr {$xk + 0.15}] [expr {$on_rail ? $rail_edge : [lindex $sbar 1]}]
            }
        }
        r m2 [expr {[lindex $drain_x 0] - 0.1}] {*}[lrange $dbar 0 0] [expr {[lindex $drain_x end] + 0.1}] [lindex $dbar 1]
        set dx [lindex $drain_x [expr {[llength $drain_x] / 2}]]
        set gx [expr {$x0 - 0.75}]
        r m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] $x0 [expr {$gy + 0.08}]
        set sx_riser [expr {$x_end + 0.65}]
        if {$row eq "p"} {
            lappend taps($d_net) [list $dx p [lindex $dbar 0]]
            vias 1 2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
            lappend taps($g_net) [list $gx p $gy]
        } else {
            vias 2 4 [expr {$dx - 0.1}] [expr {[lindex $dbar 0] + 0.075}] [expr {$dx + 0.1}] [expr {[lindex $dbar 1] - 0.075}]
            lappend taps($d_net) [list $dx n [expr {([lindex $dbar 0] + [lindex $dbar 1]) / 2.0}]]
            vias 1 4 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
            lappend taps($g_net) [list $gx n $gy]
        }
        if {!$on_rail} {
            lassign $sbar s0 s1
            r m1 [expr {$x0 - 0.15}] $s0 [expr {$sx_riser + 0.15}] $s1
            set sy_mid [expr {($s0 + $s1) / 2.0}]
            if {$row eq "p"} {
                # the well's own tap is the source bar
                r nsd [expr {$x0 - 0.1}] [expr {$s0 - 0.02}] [expr {$x_end + 0.1}] [expr {$s1 + 0.02}]
                r nsc [expr {$x0 + 0.05}] [expr {$s0 + 0.07}] [expr {$x_end - 0.05}] [expr {$s1 - 0.07}]
                vias 1 2 [expr {$sx_riser - 0.1}] [expr {$sy_mid - 0.1}] [expr {$sx_riser + 0.1}] [expr {$sy_mid + 0.1}]
                lappend taps($s_net) [list $sx_riser p $sy_mid]
            } else {
                vias 1 4 [expr {$sx_riser - 0.1}] [expr {$sy_mid - 0.1}] [expr {$sx_riser + 0.1}] [expr {$sy_mid + 0.1}]
                lappend taps($s_net) [list $sx_riser n $sy_mid]
            }
        }
        set x [expr {$x_end + 1.2}]
        if {$row eq "p"} { set well_end($well) $x }
    }
    set row_end($row) $x
}

# wells: vdd well with the rail's taps, the two source wells around their devices
set mos_x1 [expr {max($row_end(p), $row_end(n)) + 1.0}]
foreach {well wx} $well_x {
    set top [expr {$well eq "vdd" ? $p_rail + 1.2 : $gb_pbottom + 5.0 + 1.2}]
    r nwell [expr {$wx - 0.4}] [expr {$gb_pbottom - 1.9}] [expr {$well_end($well) + 0.4}] $top
}
lassign [lrange $well_x 0 1] - vdd_x0
r m1 [expr {$gbx - 5.0}] $p_rail $well_end(vdd) [expr {$p_rail + 0.8}]
r nsd [expr {$vdd_x0}] [expr {$p_rail + 0.15}] [expr {$well_end(vdd) - 0.2}] [expr {$p_rail + 0.65}]
r nsc [expr {$vdd_x0 + 0.2}] [expr {$p_rail + 0.3}] [expr {$well_end(vdd) - 0.4}] [expr {$p_rail + 0.5}]
r m1 [expr {$gbx - 5.0}] $n_rail $row_end(n) [expr {$n_rail + 0.8}]
r psd [expr {$gbx - 0.5}] [expr {$n_rail + 0.15}] [expr {$row_end(n) - 0.1}] [expr {$n_rail + 0.65}]
r psc [expr {$gbx - 0.3}] [expr {$n_rail + 0.3}] [expr {$row_end(n) - 0.3}] [expr {$n_rail + 0.5}]

# rails onto their tracks at the west end
set x [expr {$gbx - 4.5}]
vias 1 2 [expr {$x - 0.1}] [expr {$p_rail + 0.3}] [expr {$x + 0.1}] [expr {$p_rail + 0.5}]
lappend taps(vdd) [list $x p [expr {$p_rail + 0.4}]]
vias 1 4 [expr {$x - 0.1}] [expr {$n_rail + 0.3}] [expr {$x + 0.1}] [expr {$n_rail + 0.5}]
lappend taps(vss) [list $x n [expr {$n_rail + 0.4}]]
set gb_vdd [list $x [expr {$p_rail + 0.4}]]

# rhigh segments east of the rows, linked head to head
set res_y0 [expr {$ch1 + 1.5}]
set x [expr {$mos_x1 + 2.0}]
foreach resistor $gb_res {
    lassign $resistor name plus minus count length
    for {set i 0} {$i < $count} {incr i} {
        place ${name}_$i rhigh $x 200 n w 0.5 l $length bar 0 guard 0
        select cell ${name}_$i
        lassign [box values] bx0 by0
        move to ${x}um ${res_y0}um
        lassign [at ${name}_$i/R1] hx top
        lassign [at ${name}_$i/R2] - bottom
        set head($i) [list $hx $top $bottom]
        if {$i > 0} {
            lassign $head([expr {$i - 1}]) px ptop pbottom
            set y [expr {$i % 2 ? $top : $bottom}]
            r m2 [expr {$px - 0.18}] [expr {$y - 0.185}] [expr {$hx + 0.18}] [expr {$y + 0.185}]
        }
        set x [expr {$x + 1.4}]
    }
    foreach {net i} [list $plus 0 $minus [expr {$count - 1}]] {
        lassign $head($i) hx - bottom
        r m2 [expr {$hx - 0.2}] [expr {$bottom - 0.25}] [expr {$hx + 0.2}] [expr {$bottom + 0.25}]
        vias 2 4 [expr {$hx - 0.1}] [expr {$bottom - 0.1}] [expr {$hx + 0.1}] [expr {$bottom + 0.1}]
        lappend taps($net) [list $hx a $bottom]
    }
    set x [expr {$x + 1.4}]
}

# R1, the Miller zero's rppd
place R1 rppd $x 200 n w 0.5 l 3.85 bar 0 guard 0
select cell R1
move to ${x}um ${res_y0}um
lassign [at R1/R1] hx top
lassign [at R1/R2] - bottom
r m2 [expr {$hx - 0.18}] [expr {$top - 0.185}] [expr {$hx + 1.35}] [expr {$top + 0.185}]
vias 2 4 [expr {$hx + 1.1}] [expr {$top - 0.1}] [expr {$hx + 1.3}] [expr {$top + 0.1}]
lappend taps(vcm_copy) [list [expr {$hx + 1.2}] a $top]
r m2 [expr {$hx - 0.2}] [expr {$bottom - 0.25}] [expr {$hx + 0.2}] [expr {$bottom + 0.25}]
vias 2 4 [expr {$hx - 0.1}] [expr {$bottom - 0.1}] [expr {$hx + 0.1}] [expr {$bottom + 0.1}]
lappend taps(miller) [list $hx a $bottom]
set res_x1 [expr {$x + 3.0}]

# C1 to C3 in a column under the channel, east of the NMOS row, each plate out east to a riser
set top [expr {$ch0 - 1.5}]
set col_x0 [expr {$row_end(n) + 2.5}]
set riser_x0 [expr {$col_x0 + 28.0}]
set k 0
foreach cap $gb_caps {
    lassign $cap name plus minus side
    lassign [place $name cap_cmim $col_x0 300 n w $side l $side] bx0 by0 bx1 by1
    set y [expr {$top - ($by1 - $by0)}]
    select cell $name
    move to ${col_x0}um ${y}um
    set cx1 [expr {$col_x0 + $bx1 - $bx0}]
    set ctop [expr {$y + $by1 - $by0}]
    set mid [expr {($y + $ctop) / 2.0}]
    set xp [expr {$riser_x0 + $k * 2.0}]
    set xm [expr {$xp + 1.0}]
    r m6 [expr {$cx1 - 1.8}] [expr {$ctop - 0.8 - 1.64}] [expr {$xp + 0.82}] [expr {$ctop - 0.8}]
    vias 4 6 [expr {$xp - 0.5}] [expr {$ctop - 2.3}] [expr {$xp + 0.5}] [expr {$ctop - 0.94}]
    lappend taps($plus) [list $xp a [expr {$ctop - 1.6}]]
    r m5 [expr {$cx1 - 1.0}] $y [expr {$xm + 0.4}] [expr {$y + 1.0}]
    vias 4 5 [expr {$xm - 0.1}] [expr {$y + 0.4}] [expr {$xm + 0.1}] [expr {$y + 0.6}]
    lappend taps($minus) [list $xm a [expr {$y + 0.5}]]
    set top [expr {$y - 3.0}]
    incr k
}
set gb_x1 [expr {$res_x1 + 1.0}]

# C4 over the PMOS row: TopMetal1 bar over the top tabs, Metal5 bar under the bottom tabs
set c4_y0 [expr {$p_rail + 4.5}]
lassign [place C4 cap_cmim $gbx 400 n w 20 l 20 nx 4 ny 4] bx0 by0 bx1 by1
select cell C4
move to ${gbx}um ${c4_y0}um
set c4_x1 [expr {$gbx + $bx1 - $bx0}]
set c4_y1 [expr {$c4_y0 + $by1 - $by0}]
r m5 $gbx [expr {$c4_y0 - 2.0}] $c4_x1 [expr {$c4_y0 - 0.4}]
set xm [expr {$gbx - 1.5}]
r m5 [expr {$xm - 0.3}] [expr {$c4_y0 - 2.0}] $gbx [expr {$c4_y0 - 1.0}]
vias 4 5 [expr {$xm - 0.1}] [expr {$c4_y0 - 1.6}] [expr {$xm + 0.1}] [expr {$c4_y0 - 1.4}]
lappend taps(vgb) [list $xm a [expr {$c4_y0 - 1.5}]]
r m6 [expr {$gbx - 3.5}] [expr {$c4_y1 + 0.54}] $c4_x1 [expr {$c4_y1 + 2.2}]
for {set column 0} {$column < 4} {incr column} {
    set tab [expr {$gbx + ($bx1 - $bx0) / 2.0 + (2 * $column - 3) * 10.9}]
    r m6 [expr {$tab - 0.82}] [expr {$c4_y1 - 0.2}] [expr {$tab + 0.82}] [expr {$c4_y1 + 0.6}]
    r m5 [expr {$tab - 0.5}] [expr {$c4_y0 - 0.5}] [expr {$tab + 0.5}] [expr {$c4_y0 + 0.1}]
}
set xp [expr {$gbx - 2.7}]
r m6 [expr {$xp - 0.82}] [expr {$p_rail + 1.6}] [expr {$xp + 0.82}] [expr {$c4_y1 + 2.2}]
vias 4 6 [expr {$xp - 0.5}] [expr {$p_rail + 1.6}] [expr {$xp + 0.5}] [expr {$p_rail + 2.8}]
lappend taps(cascode_source) [list $xp a [expr {$p_rail + 2.2}]]

# replica M8: a switch unit's fingers and orientation, beside the bank's east end
set m8_x [expr {$zone_x1 + 2.0}]
place M8 sg13_lv_nmos $m8_x -2.3 n w 4 l 0.13 nf 2 guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 100
lassign [strips M8] sx sy pitch gy
select cell M8
lassign [box values] bx0 by0 bx1 by1
r m1 [expr {$sx + $pitch - 0.08}] $sy [expr {$sx + $pitch + 0.08}] $gy
r m1 $sx [expr {$gy - 0.08}] [expr {$gbx - 8.0}] [expr {$gy + 0.08}]
foreach k {0 2} { r m2 [expr {$sx + $k * $pitch - 0.1}] [expr {$by0 - 0.45}] [expr {$sx + $k * $pitch + 0.1}] $sy }
r m2 [expr {$sx - 0.1}] [expr {$by0 - 0.6}] [expr {$sx + 2 * $pitch + 0.1}] [expr {$by0 - 0.3}]
vias 1 2 [expr {$sx + 2 * $pitch + 0.4}] [expr {$by0 - 0.55}] [expr {$sx + 2 * $pitch + 0.6}] [expr {$by0 - 0.35}]
r m2 [expr {$sx + 2 * $pitch}] [expr {$by0 - 0.6}] [expr {$sx + 2 * $pitch + 0.65}] [expr {$by0 - 0.3}]
r m1 [expr {$sx + 2 * $pitch + 0.35}] [expr {$by0 - 0.6}] [expr {$gbx - 9.0}] [expr {$by0 - 0.3}]
foreach {net y lane} [list vrep $gy [expr {$gbx - 8.0}] vcm_copy [expr {$by0 - 0.45}] [expr {$gbx - 9.0}]] {
    vias 1 3 [expr {$lane - 0.1}] [expr {$y - 0.1}] [expr {$lane + 0.1}] [expr {$y + 0.1}]
    r m3 [expr {$lane - 0.15}] [expr {min($y, $gb_track($net)) - 0.15}] [expr {$lane + 0.15}] [expr {max($y, $gb_track($net)) + 0.15}]
    lappend taps($net) [list $lane t $gb_track($net)]
}
set gb_vgb_lane [expr {$gbx - 6.0}]
lappend taps(vgb) [list $gb_vgb_lane a $gb_track(vgb)]
set gb_vss_lane [expr {$gbx - 7.0}]
lappend taps(vss) [list $gb_vss_lane t $gb_track(vss)]
lappend taps(vcm) [list $gb_x1 t $gb_track(vcm)]
lappend taps(ibg) [list $gb_x1 t $gb_track(ibg)]

# tracks and risers
foreach net $gb_nets {
    set xs {}
    foreach tap $taps($net) {
        lassign $tap x kind y
        lappend xs $x
        set t $gb_track($net)
        switch $kind {
            p { r m2 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] $y
                vias 2 3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}] }
            n { r m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$t + 0.15}]
                vias 3 4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}] }
            a { r m4 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] $y
                vias 3 4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}] }
        }
    }
    if {[llength $xs] < 2} { error "gate_bias net $net has [llength $xs] taps" }
    r m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$gb_track($net) - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$gb_track($net) + 0.14}]
}

# rfcore: drivers mirrored about both axes
load rfcore -force
box values 0 0 0 0
getcell switch_bank child 0 0 parent 0um 0um
getcell gate_bias child 0 0 parent 0um 0um
set tile_orient {0 {1 1 {}} 1 {-1 1 h} 2 {1 -1 v} 3 {-1 -1 180}}
foreach {path how} $tile_orient {
    lassign $how sx sy orient
    lassign $feed($path) fx fy
    set flip($path) [list $sx $sy $fx $fy]
    box values 0 0 0 0
    getcell lo_driver {*}$orient child 0 0 parent ${fx}um ${fy}um
}
proc tile_xy {path x y} {
    lassign $::flip($path) sx sy fx fy
    return [list [expr {$fx + $sx * $x}] [expr {$fy + $sy * $y}]]
}
set bus_y0 [expr {$feed_y + $bus_dy}]
set pg_y [expr {$bus_y0 + 5.5}]
box values 0 0 0 0
getcell phase_gen child 0 0 parent 0um ${pg_y}um

# vss
set tap_y [expr {$gate_y + ($tap_lo + $tap_hi) / 2.0}]
foreach path {0 1 2 3} {
    lassign $flip($path) sx sy fx fy
    set side [expr {$sx > 0 ? "west" : "east"}]
    set x $shield_x($side)
    lassign [tile_xy $path -4.5 [lindex $tile_vss 1]] ex y0
    lassign [tile_xy $path -4.5 [lindex $tile_vss 2]] - y1
    r m1 $ex $y0 [expr {$x - $sx * 0.15}] $y1
    set mid [expr {($y0 + $y1) / 2.0}]
    r m2 [expr {$x - 0.15}] [expr {$sy * $tap_mid}] [expr {$x + 0.15}] [expr {$mid + $sy * 0.15}]
    vias 1 2 [expr {$x - 0.1}] [expr {$mid - 0.1}] [expr {$x + 0.1}] [expr {$mid + 0.1}]
}
r m2 -0.15 $tap_y 0.15 [expr {$pg_y + 0.4}]
vias 1 2 -0.1 [expr {$tap_y - 0.1}] 0.1 [expr {$tap_y + 0.1}]
vias 1 2 -0.1 [expr {$pg_y + 0.3}] 0.1 [expr {$pg_y + 0.5}]

# vdd_lo trunks
lassign [tile_xy 2 $tile_x0 0] tile_west
lassign [tile_xy 0 $cap_x0 [expr {$cap_y + $cap_tall}]] - cap_top
set trunk_x [expr {$tile_west - 3.2}]
set bar_y [expr {$cap_top + 2.0}]
foreach s {1 -1} {
    r m5 [expr {$s * $trunk_x - 1.0}] [expr {-$bar_y}] [expr {$s * $trunk_x + 1.0}] [expr {$bar_y + 2.0}]
}
r m5 [expr {$trunk_x - 1.0}] $bar_y [expr {-$trunk_x + 1.0}] [expr {$bar_y + 2.0}]
foreach path {0 1 2 3} {
    lassign $flip($path) sx sy
    set west_end [lindex $tile_vdd 0]
    lassign [tile_xy $path $west_end [lindex $tile_vdd 1]] ex y0
    lassign [tile_xy $path $west_end [lindex $tile_vdd 2]] - y1
    set tx [expr {$sx * $trunk_x}]
    r m1 $ex $y0 $tx $y1
    vias 1 5 [expr {$tx - 0.6}] [expr {$y0 + 0.1}] [expr {$tx + 0.6}] [expr {$y1 - 0.1}]
}
set pv_x [expr {$pg_x1 + 1.5}]
r m1 [expr {$pg_x1 - 0.2}] [expr {$pg_y + $nor_vdd_lo}] [expr {$pv_x + 0.5}] [expr {$pg_y + $nor_vdd_hi}]
vias 1 5 [expr {$pv_x - 0.4}] [expr {$pg_y + $nor_vdd_lo + 0.1}] [expr {$pv_x + 0.4}] [expr {$pg_y + $nor_vdd_hi - 0.1}]
r m5 [expr {$pv_x - 0.5}] [expr {$pg_y + $nor_vdd_lo}] [expr {$pv_x + 0.5}] [expr {$bar_y + 2.0}]

# vgb, and gate_bias onto the core's vss and vdd_lo
lassign [tile_xy 0 {*}$tile_vgb] nx ny
lassign [tile_xy 2 {*}$tile_vgb] wx wy
set vgb_x [expr {$zone_x1 + 1.1}]
r m4 $nx [expr {$ny - 0.25}] [expr {$vgb_x + 0.25}] [expr {$ny + 0.25}]
r m4 $wx [expr {$wy - 0.25}] [expr {$vgb_x + 0.25}] [expr {$wy + 0.25}]
r m4 [expr {$vgb_x - 0.25}] $wy [expr {$vgb_x + 0.25}] $ny
r m4 $vgb_x -0.25 [expr {$gb_vgb_lane + 0.15}] 0.25
r m4 [expr {$gb_vgb_lane - 0.15}] [expr {min(0.0, $gb_track(vgb)) - 0.15}] [expr {$gb_vgb_lane + 0.15}] [expr {max(0.0, $gb_track(vgb)) + 0.15}]
vias 3 4 [expr {$gb_vgb_lane - 0.1}] [expr {$gb_track(vgb) - 0.1}] [expr {$gb_vgb_lane + 0.1}] [expr {$gb_track(vgb) + 0.1}]
set y $gb_vss_y
r m2 [expr {$shield_x(east) - 0.15}] [expr {$y - 0.15}] [expr {$gb_vss_lane + 0.15}] [expr {$y + 0.15}]
r m2 [expr {$shield_x(east) - 0.15}] $y [expr {$shield_x(east) + 0.15}] [expr {-$tap_mid}]
r m2 [expr {$gb_vss_lane - 0.15}] [expr {min($y, $gb_track(vss)) - 0.15}] [expr {$gb_vss_lane + 0.15}] [expr {max($y, $gb_track(vss)) + 0.15}]
set y $gb_track(vss)
vias 2 3 [expr {$gb_vss_lane - 0.1}] [expr {$y - 0.1}] [expr {$gb_vss_lane + 0.1}] [expr {$y + 0.1}]
lassign $gb_vdd x y
vias 1 5 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
r m5 [expr {-$trunk_x - 1.0}] [expr {$y - 0.5}] [expr {$x + 0.35}] [expr {$y + 0.5}]

# p bus
# We run p0 and p1 on below their taps, so that all four lines are as long as a south one.
set out_y [expr {$pg_y + ($nor_out_lo + $nor_out_hi) / 2.0}]
set drop [expr {$out_y - $bus_y0}]
set corner [expr {min([lindex [tile_xy 0 {*}$tile_in] 0], [lindex [tile_xy 2 {*}$tile_in] 0]) - $bus_out}]
foreach s {1 -1} {
    set signals [expr {$s > 0 ? {0 2} : {1 3}}]
    foreach path $signals j {1 3} {
        set y [expr {$bus_y0 + $j}]
        set x [expr {$s * ($corner + 4 - $j)}]
        set xc [expr {$x + $s * 0.25}]
        lassign [tile_xy $path {*}$tile_in] ix iy
        set run($path) [list $y $x $xc $ix $iy [expr {$drop + abs($xc) - 0.3 + abs($ix - $xc)}]]
    }
    lassign $run([lindex $signals 1]) y x xc ix iy flat
    set p_len [expr {$flat + $y + 0.25 - ($iy - 0.5)}]
    set lowest 0.0
    foreach path $signals {
        lassign $run($path) y x xc ix iy flat
        set end [expr {$y + 0.25 - ($p_len - $flat)}]
        set lowest [expr {min($lowest, $end)}]
        set x_out $pg_out_x($path)
        r m4 [expr {$x_out - 0.15}] $bus_y0 [expr {$x_out + 0.15}] $out_y
        r via3 [expr {$x_out - 0.1}] [expr {$y + 0.1}] [expr {$x_out + 0.1}] [expr {$y + 0.4}]
        r m3 [expr {-$s * 0.3}] $y [expr {$x + $s * 0.5}] [expr {$y + 0.5}]
        r m3 $x [expr {$y + 0.5}] [expr {$x + $s * 0.5}] $end
        vias 2 3 [expr {$xc - 0.1}] [expr {$iy - 0.1}] [expr {$xc + 0.1}] [expr {$iy + 0.1}]
        r m2 $xc [expr {$iy - 0.15}] $ix [expr {$iy + 0.15}]
        vias 1 2 [expr {$ix - 0.1}] [expr {$iy - 0.1}] [expr {$ix + 0.1}] [expr {$iy + 0.1}]
        set p_line($path) [expr {$flat + $y + 0.25 - $end}]
    }
    foreach j {0 2 4} {
        set y [expr {$bus_y0 + $j}]
        set x [expr {$s * ($corner + 4 - $j)}]
        r m3 [expr {$s * 0.15}] $y $x [expr {$y + 0.5}]
        r m3 $x [expr {$y + 0.5}] [expr {$x + $s * 0.5}] [expr {$lowest - 0.5}]
        vias 2 3 -0.1 [expr {$y + 0.1}] 0.1 [expr {$y + 0.4}]
    }
}

# ports
pin rf_sw m6 $exit_x0 -2.0 [expr {$exit_x0 + 2.0}] 2.0
foreach path {0 1 2 3} { pin bb$path m7 {*}$bb_pin($path) }
foreach name $lo_order {
    lassign $lo_line($name) y0 y1
    pin $name m3 [expr {$pg_x0 - 1.5}] [expr {$pg_y + $y0}] [expr {$pg_x0 - 0.5}] [expr {$pg_y + $y1}]
}
pin vcm m3 [expr {$gb_x1 - 1.0}] [expr {$gb_track(vcm) - 0.14}] [expr {$gb_x1 + 0.2}] [expr {$gb_track(vcm) + 0.14}]
pin ibg m3 [expr {$gb_x1 - 1.0}] [expr {$gb_track(ibg) - 0.14}] [expr {$gb_x1 + 0.2}] [expr {$gb_track(ibg) + 0.14}]
pin vdd_lo m5 -1.0 $bar_y 1.0 [expr {$bar_y + 2.0}]
pin vss m2 -0.15 [expr {$bus_y0 - 4.0}] 0.15 [expr {$bus_y0 - 2.0}]

# gate line lengths
set far [expr {$gate_y + ([lindex $zone 22] + [lindex $zone 23]) / 2.0}]
foreach path {0 1 2 3} {
    lassign $feed($path) x y
    set gate_line($path) [expr {($plate_y + $join_y) / 2.0 + abs($y) + $far + 2 * ($zone_x1 - $zone_x0)}]
}

# report
set report [open $out/rfcore_straps.txt w]
puts $report "# metal between the rf_sw and bb pins of each path, ohm, four units in parallel"
puts $report "# sheet and via resistances of the kit's Magic extraction rules: typical, and the high corner"
set worst 0.0
set worst_max 0.0
foreach path {0 1 2 3} {
    puts $report [format "strap_ohm_path%d = %.3f" $path $strap(typ,$path)]
    set worst [expr {max($worst, $strap(typ,$path))}]
    set worst_max [expr {max($worst_max, $strap(max,$path))}]
}
puts $report [format "strap_ohm = %.3f" $worst]
foreach path {0 1 2 3} {
    puts $report [format "strap_ohm_high_path%d = %.3f" $path $strap(max,$path)]
}
puts $report [format "strap_ohm_high = %.3f" $worst_max]
foreach path {0 1 2 3} { puts $report [format "gate_line_um_g%d = %.2f" $path $gate_line($path)] }
foreach path {0 1 2 3} { puts $report [format "p_line_um_p%d = %.2f" $path $p_line($path)] }
close $report

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "rfcore: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write $out/rfcore_magic.gds
quit -noprompt
