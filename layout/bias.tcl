# bias: nMOS mirror, pMOS mirror, V_cm divider and C1, drawn for Magic in batch

# sizes
# units {kind w l}; each schematic device is two units in parallel
set n_unit {sg13_lv_nmos 5 2}
set p_unit {sg13_lv_pmos 5 1}
# rows west to east, D a dummy: M1 M2 M5 common-centroid, M3 M4 interdigitated
set n_row {D M1 M2 M5 M5 M2 M1 D}
set p_row {D M3 M4 M4 M3 D}
set n_pitch 3.6
set p_pitch 3.0
# drain and gate nets
set drain {M1 iref M2 vbp M5 ibg M3 vbp M4 vcm}
set n_gate iref
set p_gate vbp
# R1 in four rppd segments whose l sum to 116.5 um, R2 in one
set r_w 0.5
set r1_seg 29.125
set r1_count 4
set r2_l 10.06
set r_pitch 1.4
set c1_side 36.5

# frame: rails, rows, tracks bottom to top
set height 40.0
set rail 2.5
set n_y 5.5
set p_y 33.5
set track_y {ibg 17.6 iref 19.2 vbp 20.8 vcm 22.4}
set track_w 0.5
set pin_tall 1.2
set pin_long 2.0
set n_x0 4.0
# pMOS row off the nMOS row's middle, so that the two rows' vbp risers keep the Metal2 space
set p_shift -0.3
set res_x0 33.5
set riser_x 42.0
set cap_x0 43.5

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load bias -force
box values 0 0 0 0

# a row of units: drains rise to the tracks, sources and dummies drop to the rail
# side 1 is the nMOS row (gate contact up), -1 the pMOS row (gate contact down)
proc mos_row {row unit pitch x0 yc side} {
    lassign $unit kind w l
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set rail_y [expr {$side > 0 ? $::rail : $::height - $::rail}]
    set k 0
    set active {}
    foreach dev $row {
        set name ${dev}_[expr {$side > 0 ? "n" : "p"}]$k
        set xc [expr {$x0 + $k * $pitch}]
        lassign [place $name $kind $xc 100 n w $w l $l nf 1 guard 0 {*}$contacts conn_gates 1 viagate 0] bx0 by0
        lassign [strips $name] sx sy spitch gy
        select cell $name
        move to [snap [expr {$bx0 + $xc - $spitch / 2.0 - $sx}]]um [snap [expr {$by0 + $yc - $sy}]]um
        lassign [strips $name] sx sy spitch gy
        set xd $sx
        set xs [expr {$sx + $spitch}]
        # strips end 0.21 um short of the gate contact's Metal1
        set strip_end [expr {$gy - $side * 0.29}]
        set strips_out [expr {$dev eq "D" ? [list $xd $xs] : [list $xs]}]
        foreach x $strips_out {
            r m1 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$rail_y - $side * 0.1}]
        }
        if {$dev eq "D"} {
            # dummy: gate onto both strips
            foreach x [list $xd $xs] {
                r m1 [expr {$x - 0.15}] $strip_end [expr {$x + 0.15}] [expr {$gy + $side * 0.08}]
            }
        } else {
            lappend active $xd
            set ::riser($name) [list $xd $yc $gy [dict get $::drain $dev]]
        }
        set ::gate_y($side) $gy
        incr k
    }
    # gate bar over the active units
    set gy $::gate_y($side)
    set bar_x0 [expr {[lindex $active 0] - 0.15}]
    set bar_x1 [expr {[lindex $active end] + $spitch + 0.15}]
    r m1 $bar_x0 [expr {$gy - $side * 0.08}] $bar_x1 [expr {$gy + $side * 0.22}]
    set ::bar_mid($side) [expr {$gy + $side * 0.07}]
    return [list [expr {$x0 - $pitch / 2.0}] [expr {$x0 + ([llength $row] - 0.5) * $pitch}]]
}

# rows
lassign [mos_row $n_row $n_unit $n_pitch $n_x0 $n_y 1] n_x0e n_x1e
set n_mid [expr {$n_x0 + ([llength $n_row] - 1) * $n_pitch / 2.0}]
set p_x0 [expr {$n_mid + $p_shift - ([llength $p_row] - 1) * $p_pitch / 2.0}]
lassign [mos_row $p_row $p_unit $p_pitch $p_x0 $p_y -1] p_x0e p_x1e

# drain risers to the tracks; the diodes' risers also take their row's gate bar
# Tracks run ibg, iref, vbp, vcm upwards, so an nMOS riser never meets a pMOS one.
set track_x1 {}
foreach a [array names riser] {
    foreach b [array names riser] {
        lassign $riser($a) xa ya - na
        lassign $riser($b) xb yb - nb
        if {$ya < $yb && $na eq $nb && abs($xa - $xb) < 0.51} { error "risers $a and $b meet on $na" }
    }
}
foreach name [array names riser] {
    lassign $riser($name) x yc gy net
    set t [dict get $track_y $net]
    r m2 [expr {$x - 0.15}] [expr {min($yc, $t) - 0.15}] [expr {$x + 0.15}] [expr {max($yc, $t) + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    set side [expr {$yc < $t ? 1 : -1}]
    if {($side > 0 && $net eq $n_gate) || ($side < 0 && $net eq $p_gate)} {
        set b $bar_mid($side)
        r via1 [expr {$x - 0.1}] [expr {$b - 0.1}] [expr {$x + 0.1}] [expr {$b + 0.1}]
    }
    dict lappend track_x1 $net $x
}

# rails and taps: vss south, vdd north
set width [expr {$cap_x0 + $c1_side + 1.2}]
set top_rail [expr {$height - $rail}]
r m2 0 0 $width $rail
r m2 0 $top_rail $width $height
# Via1 and the tap's contacts take separate strips of the Metal1 rail.
r m1 [expr {$n_x0e - 0.5}] 0 [expr {$n_x1e + 0.5}] $rail
r via1 [expr {$n_x0e - 0.4}] 0.15 [expr {$n_x1e + 0.4}] 0.65
r psd [expr {$n_x0e - 0.4}] 0.95 [expr {$n_x1e + 0.4}] 1.75
r psc [expr {$n_x0e - 0.3}] 1.1 [expr {$n_x1e + 0.3}] 1.6
r m1 [expr {$p_x0e - 0.5}] $top_rail [expr {$p_x1e + 0.5}] $height
r via1 [expr {$p_x0e - 0.4}] [expr {$height - 0.65}] [expr {$p_x1e + 0.4}] [expr {$height - 0.15}]
r nsd [expr {$p_x0e - 0.4}] [expr {$top_rail + 0.75}] [expr {$p_x1e + 0.4}] [expr {$top_rail + 1.55}]
r nsc [expr {$p_x0e - 0.3}] [expr {$top_rail + 0.9}] [expr {$p_x1e + 0.3}] [expr {$top_rail + 1.4}]
r nwell [expr {$p_x0e - 1.0}] [expr {$p_y - 3.5}] [expr {$p_x1e + 1.0}] [expr {$height - 0.3}]

# R1 and R2: rppd segments linked head to head, top heads level
# R1 runs from vdd at its first top head to vcm at its last; R2 hangs from vcm down to vss.
set res_top [expr {$height / 2.0 + $r1_seg / 2.0 + 0.23}]
set segs {}
for {set i 0} {$i < $r1_count} {incr i} { lappend segs R1_$i $r1_seg }
lappend segs R2_0 $r2_l
set i 0
foreach {name l} $segs {
    set x [expr {$res_x0 + $i * $r_pitch}]
    lassign [place $name rppd $x 200 n w $r_w l $l bar 0 guard 0] bx0 by0
    lassign [at $name/R1] hx hy
    select cell $name
    move to [snap [expr {$bx0 + $x - $hx}]]um [snap [expr {$by0 + $res_top - $hy}]]um
    lassign [at $name/R1] hx top
    lassign [at $name/R2] - bottom
    set head($i) [list $hx $top $bottom]
    incr i
}
proc link {a b y} {
    lassign $::head($a) xa
    lassign $::head($b) xb
    r m2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
}
for {set i 1} {$i < $r1_count} {incr i} {
    set y [lindex $head($i) [expr {$i % 2 ? 2 : 1}]]
    link [expr {$i - 1}] $i $y
}
# vdd, vcm, vss
lassign $head(0) hx top
r m2 [expr {$hx - 0.18}] [expr {$top - 0.185}] [expr {$hx + 0.18}] [expr {$top_rail + 0.1}]
set last [expr {$r1_count - 1}]
link $last $r1_count $res_top
lassign $head($r1_count) r2x - r2_bottom
r m2 [expr {$r2x - 0.18}] [expr {$rail - 0.1}] [expr {$r2x + 0.18}] [expr {$r2_bottom + 0.185}]
set vcm_x [expr {([lindex $head($last) 0] + $r2x) / 2.0}]
set vcm_t [dict get $track_y vcm]
vias 2 4 [expr {$vcm_x - 0.1}] [expr {$res_top - 0.1}] [expr {$vcm_x + 0.1}] [expr {$res_top + 0.1}]
r m4 [expr {$vcm_x - 0.15}] [expr {$vcm_t - 0.15}] [expr {$vcm_x + 0.15}] [expr {$res_top + 0.15}]
vias 3 4 [expr {$vcm_x - 0.1}] [expr {$vcm_t - 0.1}] [expr {$vcm_x + 0.1}] [expr {$vcm_t + 0.1}]

# C1 east: top plate out west on TopMetal1 to the vcm riser, bottom plate down to the vss rail
lassign [place C1 cap_cmim $cap_x0 300 n w $c1_side l $c1_side wmax 40 lmax 40] bx0 by0 bx1 by1
set cap_y0 [expr {$height / 2.0 - ($by1 - $by0) / 2.0}]
select cell C1
move to ${cap_x0}um [snap $cap_y0]um
set cap_x1 [expr {$cap_x0 + $bx1 - $bx0}]
vias 3 6 [expr {$riser_x - 0.5}] [expr {$vcm_t - 0.5}] [expr {$riser_x + 0.5}] [expr {$vcm_t + 0.5}]
r m6 [expr {$riser_x - 0.82}] [expr {$vcm_t - 0.82}] [expr {$cap_x0 + 1.8}] [expr {$vcm_t + 0.82}]
r m5 $cap_x0 0 $cap_x1 [expr {$cap_y0 + 1.0}]
vias 2 5 [expr {$cap_x0 + 0.5}] 0.4 [expr {$cap_x1 - 0.5}] 1.2

# tracks, pins on the west edge
foreach {net t} $track_y {
    set x1 [expr {$net eq "vcm" ? $riser_x : [tcl::mathfunc::max {*}[dict get $track_x1 $net]]}]
    r m3 0 [expr {$t - $track_w / 2.0}] [expr {$x1 + 0.15}] [expr {$t + $track_w / 2.0}]
    pin $net m3 0 [expr {$t - $pin_tall / 2.0}] $pin_long [expr {$t + $pin_tall / 2.0}]
}
pin vss m2 0 0 $width $rail
pin vdd m2 0 $top_rail $width $height

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "bias: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write $out/bias_magic.gds
quit -noprompt
