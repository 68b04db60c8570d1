# cap_bank: 30 MIM units in one common-centroid array, a dummy ring and 8 switches, drawn for Magic in batch

# sizes
set unit_side 28.25
set dummy_wide 10.0
set sw_w 13.0
set sw_l 0.13
# fingers of one switch half, bit 0 to bit 3
set sw_nf {3 6 12 24}
# Metal2 on a third of each strip, at its bar's end: sources south, drains north
# The generator's even strips, which it calls drains, are the sources here.
set sw_vias {viadrn +33 viasrc -33}
set cols 6
set rows 5
# unit footprint: the generator's Metal5 plate, 0.6 um beyond the MIM
set foot [expr {$unit_side + 1.2}]
set dummy_foot [expr {$dummy_wide + 1.2}]
set plate_gap 0.6
# channel under each row: tabs, then tracks
set channel 12.0
set track_top 3.5
set track_pitch 1.0
set ring_w 2.5
set bus_pitch 2.0
set sw_gap 2.0

# array plan, row 0 south, column 0 west
# Each half of bits 1 to 3 is point-symmetric about the array's centre; bit 0 sits beside it.
set plan {
    {3p 3p 2p 2n 3n 3n}
    {3p 2p 1p 1n 2n 3n}
    {3p 3n 0p 0n 3n 3p}
    {3n 2n 1n 1p 2p 3p}
    {3n 3n 2n 2p 3p 3p}
}
# track order in a channel, p and n nested alike
set order {s3p s2p s1p s0p yp yn s0n s1n s2n s3n}

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load cap_bank -force
box values 0 0 0 0

set pitch_x [expr {$foot + $plate_gap}]
set pitch_y [expr {$foot + $channel}]
set right [expr {2 * ($ring_w + $dummy_foot + $plate_gap) + $cols * $foot + ($cols - 1) * $plate_gap}]
set mid_x [expr {$right / 2.0}]
set unit_x0 [expr {$ring_w + $dummy_foot + $plate_gap}]

# switch rows, bottom up: gate lines, y lines, switches, tap, jogs
set gate_y0 [expr {$ring_w + 1.0}]
set sb_y0 [expr {$gate_y0 + 4.0}]
set sb_y1 [expr {$sb_y0 + 3.0}]
set line_y(yp) [expr {$sb_y0 + 0.7}]
set line_y(yn) [expr {$sb_y0 + 2.3}]
set d0 [expr {$sb_y1 + 0.6}]
set d1 [expr {$d0 + $sw_w}]
set tap_y [expr {$d1 + 0.6}]
set db_y0 [expr {$d1 + 1.2}]
set db_y1 [expr {$db_y0 + 1.0}]
proc jog_y {k} { return [expr {$::db_y1 + 0.8 + $k * 1.0}] }
proc gate_y {k} { return [expr {$::sb_y0 - 1.0 - $k * 1.0}] }
# vss strip, then the array
set vs_y0 [expr {[jog_y 3] + 1.0}]
set vs_y1 [expr {$vs_y0 + $ring_w}]
set row0_y [expr {$vs_y1 + $dummy_foot + $channel}]
proc unit_x {c} { return [expr {$::unit_x0 + $c * $::pitch_x}] }
proc unit_y {r} { return [expr {$::row0_y + $r * $::pitch_y}] }
set top_dummy_y [expr {[unit_y [expr {$rows - 1}]] + $foot + $channel}]
set top [expr {$top_dummy_y + $dummy_foot + $ring_w}]

# buses under the dummy columns, outer to inner
foreach net {s3p s2p s1p s0p yp} i {0 1 2 3 4} {
    set bus($net) [expr {$ring_w + 1.6 + $i * $bus_pitch}]
}
foreach net {s3n s2n s1n s0n yn} i {0 1 2 3 4} {
    set bus($net) [expr {$right - $ring_w - 1.6 - $i * $bus_pitch}]
}

# units, the same tabs on each
set k 0
for {set r 0} {$r < $rows} {incr r} {
    set uy [unit_y $r]
    set nets {}
    foreach kind [lindex $plan $r] {
        lappend nets [expr {[string index $kind 1] eq "p" ? "yp" : "yn"}] s$kind
    }
    set slot 0
    foreach net $order {
        if {$net ni $nets} continue
        set track($r,$net) [expr {$uy - $track_top - $slot * $track_pitch}]
        set reach($r,$net) [list $bus($net) $bus($net)]
        incr slot
    }
    for {set c 0} {$c < $cols} {incr c} {
        set kind [lindex $plan $r $c]
        set ux [unit_x $c]
        place u$k cap_cmim $ux $uy n w $unit_side l $unit_side
        # top plate tab
        r m6 [expr {$ux + 2.1}] [expr {$uy - 2.74}] [expr {$ux + 3.74}] [expr {$uy + 1.6}]
        vias 4 6 [expr {$ux + 2.42}] [expr {$uy - 2.42}] [expr {$ux + 3.42}] [expr {$uy - 1.42}]
        # bottom plate tab
        r m5 [expr {$ux + 5.95}] [expr {$uy - 2.47}] [expr {$ux + 7.25}] [expr {$uy + 0.3}]
        vias 4 5 [expr {$ux + 6.1}] [expr {$uy - 2.42}] [expr {$ux + 7.1}] [expr {$uy - 1.42}]
        foreach net [list [expr {[string index $kind 1] eq "p" ? "yp" : "yn"}] s$kind] dx {2.92 6.6} {
            set x [expr {$ux + $dx}]
            set t $track($r,$net)
            r m4 [expr {$x - 0.25}] [expr {$t - 0.25}] [expr {$x + 0.25}] [expr {$uy - 1.42}]
            vias 3 4 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$t + 0.15}]
            lassign $reach($r,$net) lo hi
            set reach($r,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
        incr k
    }
    # tracks to the buses
    foreach net $order {
        if {![info exists track($r,$net)]} continue
        lassign $reach($r,$net) lo hi
        set t $track($r,$net)
        r m3 [expr {$lo - 0.25}] [expr {$t - 0.25}] [expr {$hi + 0.25}] [expr {$t + 0.25}]
        vias 3 4 [expr {$bus($net) - 0.25}] [expr {$t - 0.15}] [expr {$bus($net) + 0.25}] [expr {$t + 0.15}]
        if {![info exists bus_top($net)] || $t > $bus_top($net)} { set bus_top($net) $t }
    }
}

# dummy ring, both plates on vss
set d_west $ring_w
set d_east [expr {$right - $ring_w - $dummy_foot}]
set n 0
proc dummy {name x y wide tall} {
    place $name cap_cmim $x $y n w $wide l $tall
}
for {set r 0} {$r < $rows} {incr r} {
    set uy [unit_y $r]
    set yc [expr {$uy + $foot / 2.0}]
    dummy dw$r $d_west $uy $dummy_wide $unit_side
    dummy de$r $d_east $uy $dummy_wide $unit_side
    r m6 0.3 [expr {$yc - 1.0}] [expr {$d_west + 3.0}] [expr {$yc + 1.0}]
    vias 5 6 0.7 [expr {$yc - 0.5}] 1.7 [expr {$yc + 0.5}]
    r m6 [expr {$d_east + $dummy_foot - 3.0}] [expr {$yc - 1.0}] [expr {$right - 0.3}] [expr {$yc + 1.0}]
    vias 5 6 [expr {$right - 1.7}] [expr {$yc - 0.5}] [expr {$right - 0.7}] [expr {$yc + 0.5}]
}
set xs [list $d_west]
for {set c 0} {$c < $cols} {incr c} { lappend xs [unit_x $c] }
lappend xs $d_east
foreach x $xs i [list 0 1 2 3 4 5 6 7] {
    set wide [expr {$i == 0 || $i == $cols + 1 ? $dummy_wide : $unit_side}]
    set xc [expr {$x + ($wide + 1.2) / 2.0}]
    dummy db$i $x $vs_y1 $wide $dummy_wide
    dummy dt$i $x $top_dummy_y $wide $dummy_wide
    r m6 [expr {$xc - 1.0}] [expr {$vs_y0 + 0.3}] [expr {$xc + 1.0}] [expr {$vs_y1 + 3.0}]
    vias 5 6 [expr {$xc - 0.5}] [expr {$vs_y0 + 0.75}] [expr {$xc + 0.5}] [expr {$vs_y1 - 0.75}]
    r m6 [expr {$xc - 1.0}] [expr {$top - $ring_w - 3.0}] [expr {$xc + 1.0}] [expr {$top - 0.3}]
    vias 5 6 [expr {$xc - 0.5}] [expr {$top - $ring_w + 0.75}] [expr {$xc + 0.5}] [expr {$top - 0.75}]
}

# vss ring and strip
r m5 0 0 $right $ring_w
r m5 0 [expr {$top - $ring_w}] $right $top
r m5 0 0 $ring_w $top
r m5 [expr {$right - $ring_w}] 0 $right $top
r m5 0 $vs_y0 $right $vs_y1

# switches: p west, n east, mirrored
# Sources are the even strips counted from the switch's outer side, drains the odd ones.
set x_in [expr {$mid_x - $sw_gap / 2.0}]
foreach nf $sw_nf k {0 1 2 3} {
    lassign [place m${k}p sg13_lv_nmos 0 $d0 n w $sw_w l $sw_l nf $nf guard 0 topc 0 botc 1 conn_gates 1 viagate 0 {*}$sw_vias] bx0 by0 bx1 by1
    set wide [expr {$bx1 - $bx0}]
    select cell m${k}p
    move to [snap [expr {$x_in - $wide}]]um [expr {$d0 - 0.37}]um
    place m${k}n sg13_lv_nmos [snap [expr {2 * $mid_x - $x_in}]] [expr {$d0 - 0.37}] fx w $sw_w l $sw_l nf $nf guard 0 topc 0 botc 1 conn_gates 1 viagate 0 {*}$sw_vias
    set sw($k,p) [list [snap [expr {$x_in - $wide}]] [snap $x_in]]
    set sw($k,n) [list [snap [expr {2 * $mid_x - $x_in}]] [snap [expr {2 * $mid_x - $x_in + $wide}]]]
    set x_in [expr {$x_in - $wide - $sw_gap}]
}
set strip_pitch [expr {$sw_l + 0.38}]
foreach k {0 1 2 3} {
    set nf [lindex $sw_nf $k]
    foreach half {p n} {
        lassign $sw($k,$half) x0 x1
        set drain s$k$half
        set source [expr {$half eq "p" ? "yn" : "yp"}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xj [expr {$x0 + 0.15 + $j * $strip_pitch}]
            set outer [expr {$half eq "p" ? $j : $nf - $j}]
            if {$outer % 2 == 0} {
                r m2 [expr {$xj - 0.1}] [expr {$sb_y1 - 0.1}] [expr {$xj + 0.1}] [expr {$d0 + 0.3}]
            } else {
                r m2 [expr {$xj - 0.1}] [expr {$d1 - 0.3}] [expr {$xj + 0.1}] [expr {$db_y0 + 0.1}]
            }
        }
        set xc [expr {($x0 + $x1) / 2.0}]
        # source and drain bars
        r m2 [expr {$x0 + 0.05}] $sb_y0 [expr {$x1 - 0.05}] $sb_y1
        vias 2 3 [expr {$xc - 0.2}] [expr {$line_y($source) - 0.15}] [expr {$xc + 0.2}] [expr {$line_y($source) + 0.15}]
        r m2 [expr {$x0 + 0.05}] $db_y0 [expr {$x1 - 0.05}] $db_y1
        set jy [jog_y $k]
        r m2 [expr {$xc - 0.15}] $db_y1 [expr {$xc + 0.15}] [expr {$jy + 0.15}]
        vias 2 3 [expr {$xc - 0.1}] [expr {$jy - 0.1}] [expr {$xc + 0.1}] [expr {$jy + 0.1}]
        r m3 [expr {min($xc, $bus($drain)) - 0.25}] [expr {$jy - 0.25}] [expr {max($xc, $bus($drain)) + 0.25}] [expr {$jy + 0.25}]
        vias 3 4 [expr {$bus($drain) - 0.25}] [expr {$jy - 0.15}] [expr {$bus($drain) + 0.25}] [expr {$jy + 0.15}]
        set bus_bottom($drain) $jy
        # gate to the bit's line
        set gx [expr {$half eq "p" ? $x0 - 0.8 : $x1 + 0.8}]
        set gy [expr {$d0 - 0.22}]
        r m1 [expr {min($gx, $x0 + 0.3)}] [expr {$gy - 0.08}] [expr {max($gx, $x1 - 0.3)}] [expr {$gy + 0.08}]
        vias 1 2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        r m2 [expr {$gx - 0.15}] [expr {[gate_y $k] - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
        vias 2 3 [expr {$gx - 0.1}] [expr {[gate_y $k] - 0.1}] [expr {$gx + 0.1}] [expr {[gate_y $k] + 0.1}]
        set gate_x($k,$half) $gx
    }
    r m3 [expr {$gate_x($k,p) - 0.25}] [expr {[gate_y $k] - 0.25}] [expr {$gate_x($k,n) + 0.25}] [expr {[gate_y $k] + 0.25}]
}

# switch tap
r m1 0.4 [expr {$tap_y - 0.15}] [expr {$right - 0.4}] [expr {$tap_y + 0.15}]
r psd 0.4 [expr {$tap_y - 0.22}] [expr {$right - 0.4}] [expr {$tap_y + 0.22}]
r psc 0.47 [expr {$tap_y - 0.08}] [expr {$right - 0.47}] [expr {$tap_y + 0.08}]
foreach x [list 1.25 [expr {$right - 1.25}]] {
    vias 1 5 [expr {$x - 0.5}] [expr {$tap_y - 0.1}] [expr {$x + 0.5}] [expr {$tap_y + 0.1}]
}

# y lines out west
foreach net {yp yn} {
    set y $line_y($net)
    set x_end [expr {$net eq "yp" ? [lindex $sw(3,n) 1] : $bus(yn) + 0.5}]
    r m3 0 [expr {$y - 0.5}] $x_end [expr {$y + 0.5}]
    vias 3 4 [expr {$bus($net) - 0.25}] [expr {$y - 0.15}] [expr {$bus($net) + 0.25}] [expr {$y + 0.15}]
    set bus_bottom($net) $y
}

# buses
foreach net $order {
    r m4 [expr {$bus($net) - 0.5}] [expr {$bus_bottom($net) - 0.3}] [expr {$bus($net) + 0.5}] [expr {$bus_top($net) + 0.3}]
}

# code pins
foreach k {0 1 2 3} {
    set x [expr {$mid_x + ($k - 1.5) * 2.0}]
    r m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {[gate_y $k] + 0.3}]
    vias 3 4 [expr {$x - 0.15}] [expr {[gate_y $k] - 0.15}] [expr {$x + 0.15}] [expr {[gate_y $k] + 0.15}]
    pin code$k m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
}

# ports
pin yp m3 0 [expr {$line_y(yp) - 0.5}] 1.0 [expr {$line_y(yp) + 0.5}]
pin yn m3 0 [expr {$line_y(yn) - 0.5}] 1.0 [expr {$line_y(yn) + 0.5}]
pin vss m5 0 0 $right $ring_w

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "cap_bank: %.2f x %.2f um, origin %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0]
gds write $out/cap_bank_magic.gds
quit -noprompt
