# twinband: rfcore, dc_block, the I and Q resonators and bias under the top cell, drawn for Magic in batch

# sizes
# rfcore's origin is the switch bank's centre. dc_block sits west of it, bias east of it turned
# with its pins down, the resonators under it: I west as drawn, Q mirrored about the core's axis.
set dc_gap 2.0
set res_w 245.8
set res_h 617.63
set res_in 35.0
set res_top -92.0
set bias_x 256.0
set bias_y -83.0
# bb lines: TopMetal2 6.5 um down from the core's bb pins (Q on the far column of its path), then
# a wide block down to the resonator's x pin, level with its x spine
set bb_w 6.5
# gap tracks under the core (Metal3) and the central channel's verticals (Metal4)
set gap_y {ibg -85.0 vcm -86.0 vbp -87.0 iref -88.0}
set mid_x {vcm -2.5 vbp -3.5}
set code_x {0 -1.5 1 -0.5 2 0.5 3 1.5}
set strip_x {vcm 253.3 ibg 254.3}
# rings inside out: vdd_lo, vdd_a, vss; vertical sides TopMetal1, horizontal sides TopMetal2
set ring_w 8.0
set ring_gap 5.5
set ring_in 4.0
# the west sides stop short of the rf line
set rf_w 20.0
set rf_clear 20.0
set rf_sw_w 10.0
set lo_c0 -23.5
set lo_pitch 2.5
set lo_w 0.6
set shield_w 0.4
set vdd_lo_straps {-80.0 -50.0 50.0 80.0}
set strap_w 8.0

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

gds readonly true
foreach child {rfcore resonator dc_block bias} { gds read $out/$child.gds }

units microns
load twinband -force
box values 0 0 0 0

proc put {name cell orient x y} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}
proc pin_at {inst label} {
    goto $inst/$label
    return [box values]
}
# TopVia2 array filling a box, its TopMetal1 no larger than the box
proc tv2 {x1 y1 x2 y2} {
    vias 6 7 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}
proc port_pin {name layer class use x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

# placement
put core rfcore {} 0 0
set dc_x [expr {-87.81 - $dc_gap - 97.86}]
put dc dc_block {} $dc_x 0
set res_y [expr {$res_top - $res_h}]
put res_i resonator {} [expr {-$res_in - $res_w}] $res_y
put res_q resonator h [expr {$res_in + $res_w}] $res_y
put bias bias 270 [expr {$bias_x + 40.0}] $bias_y

# interior and rings
set in_x0 [expr {-$res_in - $res_w}]
set in_x1 [expr {$bias_x + 40.0}]
set in_y0 $res_y
set in_y1 95.32
for {set k 0} {$k < 3} {incr k} {
    set d [expr {$ring_in + $k * ($ring_w + $ring_gap)}]
    set ring($k) [list [expr {$in_x0 - $d - $ring_w}] [expr {$in_y0 - $d - $ring_w}] \
                       [expr {$in_x1 + $d + $ring_w}] [expr {$in_y1 + $d + $ring_w}]]
}
lassign $ring(2) ip_x0 ip_y0 ip_x1 ip_y1
foreach k {0 1 2} net {vdd_lo vdd_a vss} {
    lassign $ring($k) x0 y0 x1 y1
    set xi0 [expr {$x0 + $ring_w}]
    set yi0 [expr {$y0 + $ring_w}]
    set xi1 [expr {$x1 - $ring_w}]
    set yi1 [expr {$y1 - $ring_w}]
    set side($net) [list $x0 $y0 $x1 $y1 $xi0 $yi0 $xi1 $yi1]
    r m7 $x0 $y0 $x1 $yi0
    r m7 $x0 $yi1 $x1 $y1
    r m6 $x0 $y0 $xi0 [expr {-$rf_clear}]
    r m6 $x0 $rf_clear $xi0 $y1
    r m6 $xi1 $y0 $x1 $y1
    foreach {cx0 cx1} [list $x0 $xi0 $xi1 $x1] {
        foreach {cy0 cy1} [list $y0 $yi0 $yi1 $y1] {
            tv2 $cx0 $cy0 $cx1 $cy1
        }
    }
}

# bb lines
# The I lines leave the near columns at their pins, the Q lines the far columns (the same nets,
# joined in the core on TopMetal1), so that the four lines never cross. Each runs 6.5 um wide down
# its column to y_a, then as a block of its own width down to its x pin; xn's blocks turn under
# xp's to reach the edge. The resistance of each line is A / 6.5 + B / w_B + C / w_pin squares
# along its middle, and a line whose figure falls short of the longest's keeps its 6.5 um part
# on further down, so that all four are alike.
set half [expr {$bb_w / 2.0}]
foreach inst {res_i res_q} {
    foreach net {xp xn} {
        lassign [pin_at $inst $net] - y0 - y1
        set x_pin($inst,$net) [list $y0 $y1]
    }
}
# {path column_x column_bottom start_y inst net side y_a_max block_x0 block_x1}
# y_a_max keeps each block 2 um under the core's nearest TopMetal2 column over its span. Block 0
# stops 5 um short of line 2, which runs beside it for 50 um (TM2.bR).
set bb_paths [list \
    0 -29.75 -41.48 -31.67 res_i xp -1 -57.5 -36.0 -23.0 \
    2 -12.75 -69.48 -59.67 res_i xn -1 -85.5 -18.0 -3.5 \
    1 21.25 -53.48 -44.67 res_q xp 1 -44.67 18.0 36.0 \
    3 4.25 -81.48 -72.67 res_q xn 1 -69.5 1.5 16.0]
proc bb_squares {path y_a} {
    lassign $::bb_geo($path) cx sy y0 y1 s bx0 bx1
    set yp [expr {($y0 + $y1) / 2.0}]
    set wide_b [expr {$bx1 - $bx0}]
    set wide_p [expr {$y1 - $y0}]
    set top_b [expr {min($sy, $y_a)}]
    set edge [expr {$s * $::res_in}]
    return [list [expr {$sy - $top_b}] $::bb_w [expr {$top_b - $yp}] $wide_b [expr {abs($edge - $cx)}] $wide_p]
}
proc bb_total {path y_a} {
    set total 0.0
    foreach {length wide} [bb_squares $path $y_a] { set total [expr {$total + $length / $wide}] }
    return $total
}
foreach {path cx cy0 sy inst net s y_a bx0 bx1} $bb_paths {
    lassign $x_pin($inst,$net) y0 y1
    set bb_geo($path) [list $cx $sy $y0 $y1 $s $bx0 $bx1]
    set bb_top($path) $y_a
    set bb_col($path) $cy0
}
set target 0.0
foreach path {0 1 2 3} { set target [expr {max($target, [bb_total $path $bb_top($path)])}] }
foreach path {0 1 2 3} {
    lassign $bb_geo($path) cx sy y0 y1 s bx0 bx1
    set y_a [expr {min($sy, $bb_top($path))}]
    set slope [expr {1.0 / $bb_w - 1.0 / ($bx1 - $bx0)}]
    set y_a [expr {$y_a - ($target - [bb_total $path $y_a]) / $slope}]
    if {$y_a < $y1} { error "twinband: bb line $path cannot be evened above its pin" }
    set edge [expr {$s * $res_in}]
    set end [expr {$edge + $s * 1.0}]
    if {$y_a < $sy} {
        r m7 [expr {$cx - $half}] $y_a [expr {$cx + $half}] [expr {$bb_col($path) + 1.0}]
    }
    r m7 $bx0 $y0 $bx1 [expr {max($y_a, $y1)}]
    r m7 [expr {min($end, $bx0)}] $y0 [expr {max($end, $bx1)}] $y1
    foreach {length wide} [bb_squares $path $y_a] {
        if {$length > 0} { seg $path m7 $length $wide 1.0 }
    }
    set bb_ya($path) $y_a
}

# rf: pin on the west edge to dc_block's rf pin on TopMetal2; dc_block's rf_sw to the core's on TopMetal1
# nothing is drawn under either line
set dc_x0 [expr {$dc_x - 88.74}]
set rf_in [expr {$dc_x - 82.74}]
r m7 $ip_x0 [expr {-$rf_w / 2.0}] $rf_in [expr {$rf_w / 2.0}]
seg rf m7 [expr {$rf_in - $ip_x0}] $rf_w 1.0
set sw_from [expr {$dc_x + 87.86}]
set sw_to -40.75
r m6 $sw_from [expr {-$rf_sw_w / 2.0}] $sw_to [expr {$rf_sw_w / 2.0}]
seg rf m6 [expr {$sw_to - $sw_from}] $rf_sw_w 1.0
# capacitance to substrate of the top's own rf metal (outside the children's), aF/um2 and aF/um
set rf_len [expr {$dc_x0 - $ip_x0}]
set sw_len [expr {-41.75 - ($dc_x + 97.86)}]
set rf_af [expr {$rf_len * $rf_w * 3.233 + (2.0 * $rf_len + $rf_w) * 31.175 \
               + $sw_len * $rf_sw_w * 5.649 + 2.0 * $sw_len * 37.383}]
# dc_block's rf-side wiring, as dc_block.tcl computes it
set dc_rf_pf ""
if {[catch {open $out/dc_block_wires.txt} file]} { error "twinband: no dc_block figures: $file" }
foreach line [split [read $file] "\n"] {
    regexp {^\s*rf_block_pf\s*=\s*([-+0-9.eE]+)\s*$} $line - dc_rf_pf
}
close $file
if {$dc_rf_pf eq "" || ![string is double -strict $dc_rf_pf] || $dc_rf_pf <= 0} {
    error "twinband: $out/dc_block_wires.txt holds no rf_block_pf"
}

# LO: Metal3 west off the core's pins, Metal4 north to the edge; the lowest line turns first,
# so that all four are equally long; vss shields between them on both layers
set lo_order {lo_qn lo_qp lo_in lo_ip}
set lo_rows {}
foreach name $lo_order j {0 1 2 3} {
    lassign [pin_at core $name] x1 y1 x2 y2
    set x [expr {$lo_c0 - $j * $lo_pitch}]
    set y [expr {($y1 + $y2) / 2.0}]
    r m3 [expr {$x - 0.3}] $y1 [expr {$x1 + 0.5}] $y2
    r m4 [expr {$x - $lo_w / 2.0}] [expr {$y - 0.3}] [expr {$x + $lo_w / 2.0}] $ip_y1
    vias 3 4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set lo_x($name) $x
    set lo_len($name) [expr {$x1 - $x + $ip_y1 - $y}]
}
set shield_x0 [expr {$lo_c0 - 3.5 * $lo_pitch}]
set shield_y {}
foreach name $lo_order {
    lassign [pin_at core $name] - y1 - y2
    lappend shield_y [expr {$y1 - 0.75}]
}
lappend shield_y [expr {$y2 + 0.75}]
foreach yc $shield_y {
    r m3 [expr {$shield_x0 - 0.2}] [expr {$yc - 0.25}] -21.62 [expr {$yc + 0.25}]
}
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$lo_c0 + $lo_pitch / 2.0 - $j * $lo_pitch}]
    r m4 [expr {$x - $shield_w / 2.0}] [expr {[lindex $shield_y 0] - 0.25}] [expr {$x + $shield_w / 2.0}] [expr {$ip_y1 - 2.0}]
    foreach yc $shield_y {
        r via3 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    }
}

# vdd_lo: TopMetal1 straps from the ring's north side onto the core's Metal5 bar
lassign $side(vdd_lo) - - - - - - - lo_in1
foreach x $vdd_lo_straps {
    r m6 [expr {$x - $strap_w / 2.0}] 66.5 [expr {$x + $strap_w / 2.0}] [expr {$lo_in1 + $ring_w}]
    vias 5 6 [expr {$x - $strap_w / 2.0 + 0.5}] 67.5 [expr {$x + $strap_w / 2.0 - 0.5}] 68.82
    tv2 [expr {$x - $strap_w / 2.0}] $lo_in1 [expr {$x + $strap_w / 2.0}] [expr {$lo_in1 + $ring_w}]
}

# vss into the core: TopMetal1 from the ring's north side down to the core's Metal2 vss line
lassign $side(vss) - - - - - - - vss_in1
r m6 -1.5 23.3 1.5 [expr {$vss_in1 + $ring_w}]
tv2 -1.5 $vss_in1 1.5 [expr {$vss_in1 + $ring_w}]
vias 2 4 -0.1 23.5 0.1 27.5
r m4 -1.2 23.5 1.2 27.5
vias 4 6 -1.0 23.7 1.0 27.3

# resonator trunks down to the south sides: vdd onto vdd_a, vss onto vss
foreach inst {res_i res_q} {
    foreach net {vdd vss} target {vdd_a vss} {
        lassign [pin_at $inst $net] x1 y1 x2 y2
        lassign $side($target) - y0 - - - yi0
        r m6 $x1 $y0 $x2 $y2
        tv2 $x1 $y0 $x2 $yi0
    }
}

# vss into the core's LO drivers
# Each driver's Metal1 vss rail takes Metal1-to-TopMetal1 stacks along its length under a
# TopMetal1 bar. rfcore's rsil risers (Metal3) cross the rails 67.6 to 71.4 um off its axis and
# the east drivers' vgb line (Metal4) 37.6 to 38.1 um off it, so the stacks leave both out; the
# drivers' C_c plates (Metal5, TopMetal1) start 2 um above the rails. The north bars rise to the
# vss ring beside the vdd_lo straps, the south ones drop to the south vss buses.
set drv_rail {14.91 15.61}
set drv_spans {{72.0 76.0} {39.7 67.2}}
set drv_bar {37.0 76.6 14.4 20.35}
set drv_riser {66.14 74.36}
set bus_w {-90.0 -79.0}
set bus_e {-91.6 -85.0}
lassign $side(vss) vx0 - vx1 vy1 vxi0 - vxi1 vyi1
lassign $drv_bar bar_x0 bar_x1 bar_y0 bar_y1
lassign $drv_riser rx0 rx1
lassign $drv_rail ry0 ry1
foreach sx {-1 1} {
    foreach sy {-1 1} {
        foreach span $drv_spans {
            lassign $span a b
            vias 1 6 [expr {$sx * $a}] [expr {$sy * $ry0}] [expr {$sx * $b}] [expr {$sy * $ry1}]
        }
        r m6 [expr {$sx * $bar_x0}] [expr {$sy * $bar_y0}] [expr {$sx * $bar_x1}] [expr {$sy * $bar_y1}]
        if {$sy > 0} {
            r m6 [expr {$sx * $rx0}] $bar_y0 [expr {$sx * $rx1}] $vy1
            tv2 [expr {$sx * $rx0}] $vyi1 [expr {$sx * $rx1}] $vy1
        } else {
            set bus [expr {$sx < 0 ? $bus_w : $bus_e}]
            r m6 [expr {$sx * $rx0}] [lindex $bus 0] [expr {$sx * $rx1}] [expr {-$bar_y0}]
            tv2 [expr {$sx * $rx0}] [lindex $bus 0] [expr {$sx * $rx1}] [lindex $bus 1]
        }
    }
}

# south-west vss bus: TopMetal2 from the vss ring's west side over the inner rings' to the
# south-west driver, TopMetal1 under it east of them; stacks onto dc_block's south rail
lassign $bus_w by0 by1
lassign $side(vdd_lo) - - - - lxi0
r m7 $vx0 $by0 [expr {-$rx0}] $by1
tv2 $vx0 $by0 $vxi0 $by1
r m6 [expr {$lxi0 + 1.8}] $by0 [expr {-$rx0}] $by1
tv2 [expr {$lxi0 + 1.8}] $by0 [expr {-$rx1 - 2.0}] $by1
# dc_block's guard ring: Metal2 rails on its south, north and west sides, ring's outer edge 80.83 um
# from its centre and 1.86 um wide; the west rail stops 15 um off the rf strip's axis
set dc_ring {78.97 80.83}
lassign $dc_ring ring_in ring_out
foreach k {-70.0 -35.0 0.0 35.0 70.0} {
    set x [expr {$dc_x + $k}]
    vias 2 6 [expr {$x - 4.0}] [expr {-$ring_out + 0.1}] [expr {$x + 4.0}] [expr {-$ring_in - 0.1}]
}
# north: TopMetal1 straps from the ring's rail under the inner rings to the vss ring
foreach k {-60.0 0.0 60.0} {
    set x [expr {$dc_x + $k}]
    vias 2 6 [expr {$x - 4.0}] [expr {$ring_in + 0.1}] [expr {$x + 4.0}] [expr {$ring_out - 0.1}]
    r m6 [expr {$x - 4.0}] [expr {$ring_in - 0.22}] [expr {$x + 4.0}] $vy1
    tv2 [expr {$x - 4.0}] $vyi1 [expr {$x + 4.0}] $vy1
}
# west: TopMetal2 from the vss ring's west side over the inner rings' onto a TopMetal1 pad
# over the west rail, clear of dc_block's rf_sw bands
set wx1 [expr {$dc_x - 75.1 - 1.64}]
set wx0 [expr {$wx1 - 6.0}]
foreach y {-50.0 50.0} {
    r m7 $vx0 [expr {$y - 4.0}] $wx1 [expr {$y + 4.0}]
    tv2 $vx0 [expr {$y - 4.0}] $vxi0 [expr {$y + 4.0}]
    r m6 $wx0 [expr {$y - 4.0}] $wx1 [expr {$y + 4.0}]
    tv2 $wx0 [expr {$y - 4.0}] $wx1 [expr {$y + 4.0}]
    vias 2 6 [expr {$dc_x - $ring_out + 0.1}] [expr {$y - 3.5}] [expr {$dc_x - $ring_in - 0.1}] [expr {$y + 3.5}]
}

# bias: Metal4 down from its pins onto the gap tracks
foreach net {ibg iref vbp vcm} {
    lassign [pin_at bias $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set bias_pin($net) $x
    set y [dict get $gap_y $net]
    vias 3 4 [expr {$x - 0.3}] [expr {$y1 + 0.4}] [expr {$x + 0.3}] [expr {$y2 - 0.4}]
    r m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y2 - 0.3}]
    vias 3 4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
# gap tracks: ibg and vcm west to the strip beside the core, vcm and vbp on to the central channel,
# iref east to its pin
set track_x0 [dict create ibg [dict get $strip_x ibg] vcm [dict get $mid_x vcm] vbp [dict get $mid_x vbp]]
foreach net {ibg vcm vbp} {
    set y [dict get $gap_y $net]
    r m3 [expr {[dict get $track_x0 $net] - 0.25}] [expr {$y - 0.25}] [expr {$bias_pin($net) + 0.3}] [expr {$y + 0.25}]
}
set y [dict get $gap_y iref]
r m3 [expr {$bias_pin(iref) - 0.3}] [expr {$y - 0.25}] $ip_x1 [expr {$y + 0.25}]
# strip: ibg and vcm up to the core's pins
foreach net {vcm ibg} {
    set x [dict get $strip_x $net]
    lassign [pin_at core $net] px1 py1 px2 py2
    set py [expr {($py1 + $py2) / 2.0}]
    set y [dict get $gap_y $net]
    r m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$py + 0.15}]
    vias 3 4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    vias 3 4 [expr {$x - 0.1}] [expr {$py - 0.1}] [expr {$x + 0.1}] [expr {$py + 0.1}]
    r m3 [expr {$px2 - 0.5}] [expr {$py - 0.15}] [expr {$x + 0.25}] [expr {$py + 0.15}]
}
# central channel: vcm and vbp down to the resonators' pins, across from I to Q
foreach net {vcm vbp} {
    set x [dict get $mid_x $net]
    set y0 [dict get $gap_y $net]
    lassign [pin_at res_i $net] - py1 - py2
    set py [expr {($py1 + $py2) / 2.0}]
    r m4 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$x + 0.2}] [expr {$y0 + 0.2}]
    vias 3 4 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
    vias 3 4 [expr {$x - 0.1}] [expr {$py - 0.1}] [expr {$x + 0.1}] [expr {$py + 0.1}]
    r m3 [expr {-$res_in - 0.5}] $py1 [expr {$res_in + 0.5}] $py2
}
# codes: Metal4 up from the south edge, Metal3 across from I to Q
foreach {k x} $code_x {
    lassign [pin_at res_i code$k] - py1 - py2
    set py [expr {($py1 + $py2) / 2.0}]
    r m4 [expr {$x - 0.3}] $ip_y0 [expr {$x + 0.3}] [expr {$py + 0.3}]
    vias 3 4 [expr {$x - 0.1}] [expr {$py - 0.1}] [expr {$x + 0.1}] [expr {$py + 0.1}]
    r m3 [expr {-$res_in - 0.5}] $py1 [expr {$res_in + 0.5}] $py2
}

# bias supplies: vdd rail (west) out north onto TopMetal2 east to vdd_a; vss rail (east) out
# south onto TopMetal2 east to vss
lassign [pin_at bias vdd] bx0 by0 bx1 by1
r m2 $bx0 [expr {$by1 - 0.5}] $bx1 [expr {$by1 + 4.5}]
vias 2 7 [expr {$bx0 + 0.1}] [expr {$by1 + 1.5}] [expr {$bx1 - 0.1}] [expr {$by1 + 4.1}]
lassign $side(vdd_a) - - ax1 - - - axi1
r m7 [expr {$bx0 + 0.1}] [expr {$by1 + 1.5}] $ax1 [expr {$by1 + 4.1}]
tv2 $axi1 [expr {$by1 + 1.5}] $ax1 [expr {$by1 + 4.1}]
lassign [pin_at bias vss] bx0 by0 bx1 by1
r m2 $bx0 -91.6 $bx1 [expr {$by0 + 0.5}]
vias 2 7 [expr {$bx0 + 0.1}] -91.6 [expr {$bx1 - 0.1}] -89.0
# on west to the south-east driver as the south-east vss bus
lassign $side(vss) - - sx1 - - - sxi1
lassign $bus_e ey0 ey1
r m7 $rx0 $ey0 $sx1 $ey1
tv2 $sxi1 $ey0 $sx1 $ey1

# ports
port_pin rf m7 bidirectional signal $ip_x0 [expr {-$rf_w / 2.0}] [expr {$ip_x0 + 1.0}] [expr {$rf_w / 2.0}]
foreach name {lo_ip lo_in lo_qp lo_qn} {
    set x $lo_x($name)
    port_pin $name m4 input signal [expr {$x - $lo_w / 2.0}] [expr {$ip_y1 - 1.0}] [expr {$x + $lo_w / 2.0}] $ip_y1
}
foreach {k x} $code_x {
    port_pin code$k m4 input signal [expr {$x - 0.3}] $ip_y0 [expr {$x + 0.3}] [expr {$ip_y0 + 1.0}]
}
set y [dict get $gap_y iref]
port_pin iref m3 input signal [expr {$ip_x1 - 1.0}] [expr {$y - 0.25}] $ip_x1 [expr {$y + 0.25}]
# vdd_lo out north and vdd_a out south on TopMetal1 stubs under the outer rings; vss on its ring
lassign $side(vdd_lo) - - - - - - - yi1
r m6 20.0 $yi1 30.0 $ip_y1
tv2 20.0 $yi1 30.0 [expr {$yi1 + $ring_w}]
port_pin vdd_lo m6 bidirectional power 20.0 [expr {$ip_y1 - 2.0}] 30.0 $ip_y1
lassign $side(vdd_a) - y0 - - - yi0
r m6 130.0 $ip_y0 140.0 $yi0
tv2 130.0 $y0 140.0 $yi0
port_pin vdd_a m6 bidirectional power 130.0 $ip_y0 140.0 [expr {$ip_y0 + 2.0}]
port_pin vss m7 bidirectional ground -200.0 $ip_y0 -180.0 [expr {$ip_y0 + $ring_w}]

# report
set report [open $out/twinband_wires.txt w]
puts $report "# top-level wiring: each bb line (core's bb pin to the resonator's x pin) and the rf line's own metal, ohm at the typical and high metal corner; rf_pf adds dc_block's rf-side wiring ($dc_rf_pf pF, from dc_block_wires.txt) to the top's rf and rf_sw lines' metal"
foreach path {0 1 2 3} { puts $report [format "bb_ohm_path%d = %.4f" $path $strap(typ,$path)] }
foreach path {0 1 2 3} { puts $report [format "bb_ohm_high_path%d = %.4f" $path $strap(max,$path)] }
puts $report [format "rf_top_ohm = %.4f" $strap(typ,rf)]
puts $report [format "rf_top_ohm_high = %.4f" $strap(max,rf)]
puts $report [format "rf_pf = %.4f" [expr {$rf_af * 1e-6 + $dc_rf_pf}]]
close $report
foreach path {0 1 2 3} { puts [format "twinband: bb line %d 6.5 um wide down to y %.2f, %.2f squares" $path $bb_ya($path) [bb_total $path $bb_ya($path)]] }
foreach name $lo_order { puts [format "twinband: %s line %.2f um" $name $lo_len($name)] }
puts [format "twinband: top rf metal %.4f pF" [expr {$rf_af * 1e-6}]]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "twinband: %.2f x %.2f um, box %.2f %.2f %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $x1 $y1]
gds write $out/twinband_magic.gds
for {set i 1} {$i <= [feedback count]} {incr i} { feedback find $i; puts "twinband: [feedback why] at [box values]" }
file mkdir build/lef
lef write build/lef/twinband.lef -hide
quit -noprompt
