# gm_cell: differential transconductor with its common-mode feedback, drawn for Magic in batch

# sizes
# MOS units {w l nf}, w per finger: M2/M3 four units each, M4/M5 four each, M1 two, M9 to M12 two each
set pair_u {10 0.5 20}
set load_u {10 1 10}
set tail_u {10.5 1 16}
set ctail_u {8.4 1 8}
set cmfb_u {10 0.5 8}
set diode_u {9.75 1 4}
set cross_u {9.5 1 2}
set dummy_nf 2
set unit_gap 0.5
# channel tracks on Metal3, the first 1 um out from the gate edge, past the gate via pads
set track_in 1.0
set track_pitch 0.56
set track_half 0.15
# source bars: 0.6 from the active and 0.8 wide, so that their taps keep 0.45 from the pSD
set bar_gap 0.6
set bar_wide 0.8
set rail_wide 2.5
# N1's tracks clear the tap stacks on the rhigh heads below them
set head_clear 0.7
# NW.b1: 1.8 um of PWell between the ctail and vdd wells
set well_space 1.9
set cell_w 88.0
# rhigh segments of 16.9 um, R1/R2 ten each and R3/R4 four, at a 1.4 um pitch. R2 and R4 sit
# 0.8 um lower than R1 and R3, so that each resistor's Metal2 links pass its neighbours' heads.
set seg_l 16.9
set seg_pitch 1.4
set seg_drop 0.8
# The output trunks run 13 um in from the sides, beside the cap block; the R3/R4 bank starts
# under the outp trunk, which then takes R3's first head directly.
set out_in 13.0
set bank_x0 3.0
# cap_cmim 25.8 um squares, two by two with 3 um gaps; the generator's Metal5 reaches 0.6 um past the MIM
set cap_side 25.8
set cap_cell [expr {$cap_side + 1.2}]
set cap_gap 3.0
set cap_y0 3.0
# Metal4 trunks and pins
set trunk_half 0.25
set pin_half 0.5
set pin_tall 2.0

set out build/layout
set xc [expr {$cell_w / 2.0}]

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load gm_cell -force
box values 0 0 0 0

# units {name w l nf drain gate source}; a drain of "-" makes a dummy with all four terminals on source.
# The dummies of M2/M3 and M9/M10 sit in their pair's well and are tied to it: pSD on vdd there
# would forward-bias into a well that sits below vdd.
proc unit {name size drain gate source} {
    lassign $size w l nf
    return [list $name $w $l $nf $drain $gate $source]
}
proc dummy {name size source} {
    lassign $size w l
    return [list $name $w $l $::dummy_nf - - $source]
}

# rows {name kind dir units tracks}: dir 1 has the gate edge at the bottom, -1 at the top;
# tracks from the gate edge outwards. In row M crossp runs beside outn and crossn beside outp,
# where their coupling adds to C1 and C2, with cmfb between them.
set rows [list \
    M n -1 [list [dummy dM0 $cross_u vss] [unit M7 $cross_u outn crossn vss] [unit M12_0 $diode_u dummy dummy vss] \
                 [unit M11_0 $diode_u cmfb cmfb vss] [unit M11_1 $diode_u cmfb cmfb vss] \
                 [unit M12_1 $diode_u dummy dummy vss] [unit M6 $cross_u outp crossp vss] [dummy dM1 $cross_u vss]] \
           {outn crossp cmfb crossn outp dummy sense} \
    N1 n 1 [list [dummy dN10 $load_u vss] [unit M4_0 $load_u outp cmfb vss] [unit M5_0 $load_u outn cmfb vss] \
                 [unit M5_1 $load_u outn cmfb vss] [unit M4_1 $load_u outp cmfb vss] [dummy dN11 $load_u vss]] \
           {outn outp cmfb} \
    N2 n -1 [list [dummy dN20 $load_u vss] [unit M5_2 $load_u outn cmfb vss] [unit M4_2 $load_u outp cmfb vss] \
                  [unit M4_3 $load_u outp cmfb vss] [unit M5_3 $load_u outn cmfb vss] [dummy dN21 $load_u vss]] \
           {outp outn cmfb} \
    P2 p 1 [list [dummy dP20 $pair_u tail] [unit M3_0 $pair_u outp inn tail] [unit M2_0 $pair_u outn inp tail] \
                 [unit M2_1 $pair_u outn inp tail] [unit M3_1 $pair_u outp inn tail] [dummy dP21 $pair_u tail]] \
           {outp outn inn inp} \
    P1 p -1 [list [dummy dP10 $pair_u tail] [unit M2_2 $pair_u outn inp tail] [unit M3_2 $pair_u outp inn tail] \
                  [unit M3_3 $pair_u outp inn tail] [unit M2_3 $pair_u outn inp tail] [dummy dP11 $pair_u tail]] \
           {outn outp inp inn} \
    C p 1 [list [dummy dC0 $cmfb_u ctail] [unit M10_0 $cmfb_u dummy sense ctail] [unit M9_0 $cmfb_u cmfb vcm ctail] \
                [unit M9_1 $cmfb_u cmfb vcm ctail] [unit M10_1 $cmfb_u dummy sense ctail] [dummy dC1 $cmfb_u ctail]] \
           {vcm sense cmfb dummy} \
    T p 1 [list [unit M1_0 $tail_u tail vbp vdd] [unit M8 $ctail_u ctail vbp vdd] [unit M1_1 $tail_u tail vbp vdd]] \
           {tail vbp}]

proc row_wide {units} {
    set wide [expr {-$::unit_gap}]
    foreach u $units {
        lassign $u - - l nf
        set wide [expr {$wide + $nf * ($l + 0.38) + 0.3 + $::unit_gap}]
    }
    return $wide
}
proc row_tall {units} {
    set tall 0.0
    foreach u $units { set tall [expr {max($tall, [lindex $u 1])}] }
    return $tall
}
# rhigh banks {first segment's x, resistors {name plus minus segments}}, row M centred between them
set banks [list $bank_x0 {{R1 cmfb crossp 10} {R2 cmfb crossn 10}} [expr {$cell_w - $out_in}] {{R3 outp sense 4} {R4 outn sense 4}}]
set row_centre(M) [expr {($bank_x0 + 19 * $seg_pitch + $cell_w - $out_in) / 2.0}]
foreach {name kind dir units tracks} $rows {
    set row_dir($name) $dir
    set row_units($name) $units
    set row_tracks($name) $tracks
    if {![info exists row_centre($name)]} { set row_centre($name) $xc }
    set row_x0($name) [snap [expr {$row_centre($name) - [row_wide $units] / 2.0}]]
    set row_x1($name) [expr {$row_x0($name) + [row_wide $units]}]
}
proc track_y {row k} {
    return [expr {$::edge($row) - $::row_dir($row) * ($::track_in + $k * $::track_pitch)}]
}

# vss rail and its tap
r m1 0 0 $cell_w $rail_wide
r psd 0.5 [expr {$rail_wide - 0.7}] [expr {$cell_w - 0.5}] [expr {$rail_wide - 0.2}]
r psc 0.65 [expr {$rail_wide - 0.55}] [expr {$cell_w - 0.65}] [expr {$rail_wide - 0.35}]

# rhigh banks, segments alternating, each chain's two ends at the top
set res_y0 [expr {$rail_wide + 0.4}]
set res_top 0.0
foreach {x0 pair} $banks {
    set count [lindex $pair 0 3]
    for {set i 0} {$i < $count} {incr i} {
        foreach resistor $pair j {0 1} {
            lassign $resistor name plus minus
            set x [expr {$x0 + (2 * $i + $j) * $seg_pitch}]
            set y [expr {$res_y0 + (1 - $j) * $seg_drop}]
            place ${name}_$i rhigh 0 200 n w 0.5 l $seg_l bar 0 guard 0
            select cell ${name}_$i
            move to [snap [expr {$x - 0.45}]]um ${y}um
            lassign [at ${name}_$i/R1] hx top
            lassign [at ${name}_$i/R2] - bottom
            set res_top [expr {max($res_top, $top)}]
            set head($name,$i) [list $hx $top $bottom]
            if {$i > 0} {
                lassign $head($name,[expr {$i - 1}]) px
                set y [expr {$i % 2 ? $bottom : $top}]
                r m2 [expr {$px - 0.18}] [expr {$y - 0.185}] [expr {$hx + 0.18}] [expr {$y + 0.185}]
            }
        }
    }
    foreach resistor $pair {
        lassign $resistor name plus minus count
        set res_tap($name) [list $plus $head($name,0) $minus $head($name,[expr {$count - 1}])]
    }
}

# row heights, bottom up
set edge(M) [expr {$rail_wide + $bar_gap + [row_tall $row_units(M)]}]
foreach row {N1 N2 P2 P1 C} { set tall($row) [row_tall $row_units($row)] }
set low [expr {max([track_y M 6] + $track_pitch, $res_top + $head_clear)}]
set edge(N1) [expr {$low + $track_in + 2 * $track_pitch}]
set vss_bar [expr {$edge(N1) + $tall(N1) + $bar_gap}]
set edge(N2) [expr {$vss_bar + $bar_wide + $bar_gap + $tall(N2)}]
set edge(P2) [expr {[track_y N2 2] + $track_pitch + $track_in + 3 * $track_pitch}]
set tail_bar [expr {$edge(P2) + $tall(P2) + $bar_gap}]
set edge(P1) [expr {$tail_bar + $bar_wide + $bar_gap + $tall(P1)}]
set edge(C) [expr {[track_y P1 3] + $track_pitch + $track_in + 3 * $track_pitch}]
set ctail_bar [expr {$edge(C) + $tall(C) + $bar_gap}]
set ctail_well [expr {$ctail_bar + $bar_wide + 0.3}]
set edge(T) [expr {$ctail_well + $well_space + 0.5}]
set vdd_rail [expr {$edge(T) + [row_tall $row_units(T)] + $bar_gap}]
set cell_h [expr {$vdd_rail + $rail_wide}]
set src(M) $rail_wide
set src(N1) [expr {$vss_bar + $bar_wide / 2.0}]
set src(N2) $src(N1)
set src(P2) [expr {$tail_bar + $bar_wide / 2.0}]
set src(P1) $src(P2)
set src(C) [expr {$ctail_bar + $bar_wide / 2.0}]
set src(T) $vdd_rail
set bar_y(ctail) $src(C)

# every tap on a track, by row and net
foreach {name kind dir units tracks} $rows {
    foreach net $tracks { set taps($name,$net) {} }
}

# MOS rows: sources on Metal1 to their bar, drains on Metal2 to their track, gates through a
# via pad beyond the gate bar on a middle source strip
foreach {name kind dir units tracks} $rows {
    set device [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set contacts [expr {$dir > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set x [expr {$row_x0($name) + 0.15}]
    foreach u $units {
        lassign $u uname w l nf drain gate source
        set yc [expr {$edge($name) + $dir * $w / 2.0}]
        set vias [expr {$drain eq "-" ? {viasrc 0 viadrn 0} : {viasrc 100 viadrn 0}}]
        lassign [place_strips $uname $device $x $yc w $w l $l nf $nf guard 0 {*}$contacts conn_gates 1 viagate 0 {*}$vias] pitch gy
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x + $k * $pitch}]
            if {$drain eq "-"} {
                r m1 [expr {$xk - 0.15}] $gy [expr {$xk + 0.15}] $src($name)
            } elseif {$k % 2 == 0} {
                r m1 [expr {$xk - 0.15}] $yc [expr {$xk + 0.15}] $src($name)
            } elseif {[info exists taps($name,$drain)]} {
                set t [track_y $name [lsearch $row_tracks($name) $drain]]
                r m2 [expr {$xk - 0.1}] $yc [expr {$xk + 0.1}] $t
                vias 2 3 [expr {$xk - 0.1}] [expr {$t - 0.1}] [expr {$xk + 0.1}] [expr {$t + 0.1}]
                lappend taps($name,$drain) $xk
            } else {
                # M8's drains land on the ctail bar
                set t $bar_y($drain)
                r m2 [expr {$xk - 0.1}] $yc [expr {$xk + 0.1}] $t
                vias 1 2 [expr {$xk - 0.1}] [expr {$t - 0.1}] [expr {$xk + 0.1}] [expr {$t + 0.1}]
            }
        }
        if {$drain ne "-"} {
            set xg [expr {$x + 2 * ($nf / 4) * $pitch}]
            set yv [expr {$edge($name) - $dir * 0.36}]
            set t [track_y $name [lsearch $row_tracks($name) $gate]]
            vias 1 2 [expr {$xg - 0.1}] [expr {$yv - 0.1}] [expr {$xg + 0.1}] [expr {$yv + 0.1}]
            r m2 [expr {$xg - 0.1}] $yv [expr {$xg + 0.1}] $t
            vias 2 3 [expr {$xg - 0.1}] [expr {$t - 0.1}] [expr {$xg + 0.1}] [expr {$t + 0.1}]
            lappend taps($name,$gate) $xg
        }
        set x [expr {$x + $nf * $pitch + 0.3 + $unit_gap}]
    }
}

# bars and taps
r m1 0.3 $vss_bar [expr {$cell_w - 0.3}] [expr {$vss_bar + $bar_wide}]
r psd [expr {$row_x0(N1) + 0.2}] [expr {$vss_bar + 0.15}] [expr {$row_x1(N1) - 0.2}] [expr {$vss_bar + $bar_wide - 0.15}]
r psc [expr {$row_x0(N1) + 0.35}] [expr {$vss_bar + 0.3}] [expr {$row_x1(N1) - 0.35}] [expr {$vss_bar + $bar_wide - 0.3}]
foreach {bar row} [list $tail_bar P1 $ctail_bar C] {
    r m1 $row_x0($row) $bar $row_x1($row) [expr {$bar + $bar_wide}]
    r nsd [expr {$row_x0($row) + 0.2}] [expr {$bar + 0.15}] [expr {$row_x1($row) - 0.2}] [expr {$bar + $bar_wide - 0.15}]
    r nsc [expr {$row_x0($row) + 0.35}] [expr {$bar + 0.3}] [expr {$row_x1($row) - 0.35}] [expr {$bar + $bar_wide - 0.3}]
}
r m1 0 $vdd_rail $cell_w $cell_h
r nsd 2.0 [expr {$vdd_rail + 0.15}] [expr {$cell_w - 2.0}] [expr {$vdd_rail + 0.65}]
r nsc 2.15 [expr {$vdd_rail + 0.3}] [expr {$cell_w - 2.15}] [expr {$vdd_rail + 0.5}]

# wells: vdd, ctail, tail
r nwell 1.0 [expr {$edge(T) - 0.5}] [expr {$cell_w - 1.0}] [expr {$cell_h - 0.2}]
r nwell [expr {$row_x0(C) - 0.6}] [expr {$edge(C) - 0.5}] [expr {$row_x1(C) + 0.6}] $ctail_well
r nwell [expr {$row_x0(P2) - 0.6}] [expr {$edge(P2) - 0.5}] [expr {$row_x1(P2) + 0.6}] [expr {$edge(P1) + 0.5}]

# rails on Metal2 and Metal3, vss also up the cell's sides to the N1/N2 bar
foreach y0 [list 0 $vdd_rail] {
    set y1 [expr {$y0 + $rail_wide}]
    r m2 0 $y0 $cell_w $y1
    r m3 0 $y0 $cell_w $y1
    r via1 0.1 [expr {$y0 + 0.1}] [expr {$cell_w - 0.1}] [expr {$y1 - 0.1}]
    r via2 0.1 [expr {$y0 + 0.1}] [expr {$cell_w - 0.1}] [expr {$y1 - 0.1}]
}
foreach x [list 0.3 [expr {$cell_w - 1.3}]] {
    r m1 $x 0 [expr {$x + 1.0}] [expr {$vss_bar + $bar_wide}]
}

# cap_cmim, C4 C3 over C1 C2: top plates out to the side's output trunk, C1 and C2 bottom plates
# into the middle gap onto their cross tracks, C3 and C4 bottom plates joined across it for sense
set cap_x0 [expr {$xc - $cap_gap / 2.0 - $cap_cell}]
set out_x(outn) $out_in
set out_x(outp) [expr {$cell_w - $out_in}]
foreach {name col rowc top bottom} {C1 0 0 outn crossp C2 1 0 outp crossn C4 0 1 outn sense C3 1 1 outp sense} {
    set x [expr {$col ? $xc + $cap_gap / 2.0 : $cap_x0}]
    set y [expr {$cap_y0 + $rowc * ($cap_cell + $cap_gap)}]
    lassign [place $name cap_cmim $x $y n w $cap_side l $cap_side] bx0 by0 bx1 by1
    set cap_box($name) [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]]
}
foreach name {C1 C4 C2 C3} net {outn outn outp outp} {
    lassign $cap_box($name) x0 y0 x1 y1
    set mid [expr {($y0 + $y1) / 2.0}]
    set xp $out_x($net)
    if {$net eq "outn"} {
        r m6 [expr {$xp - 0.82}] [expr {$mid - 0.82}] [expr {$x0 + 1.8}] [expr {$mid + 0.82}]
    } else {
        r m6 [expr {$x1 - 1.8}] [expr {$mid - 0.82}] [expr {$xp + 0.82}] [expr {$mid + 0.82}]
    }
    vias 4 6 [expr {$xp - 0.5}] [expr {$mid - 0.68}] [expr {$xp + 0.5}] [expr {$mid + 0.68}]
    set plate_y($name) $mid
}
foreach name {C1 C2} net {crossp crossn} s {-1 1} {
    lassign $cap_box($name) x0 y0 x1 y1
    set x [expr {$xc + $s * 0.75}]
    set t [track_y M [lsearch $row_tracks(M) $net]]
    set edge_x [expr {$s < 0 ? $x1 : $x0}]
    r m5 $edge_x [expr {$t - 0.5}] [expr {$x - $s * 0.15}] [expr {$t + 0.5}]
    vias 3 5 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    lappend taps(M,$net) $x
}
set sense_y [expr {[lindex $cap_box(C4) 1] + 0.5}]
r m5 [expr {[lindex $cap_box(C4) 2] - 0.5}] [expr {$sense_y - 0.5}] [expr {[lindex $cap_box(C3) 0] + 0.5}] [expr {$sense_y + 0.5}]
vias 4 5 [expr {$xc - 0.1}] [expr {$sense_y - 0.1}] [expr {$xc + 0.1}] [expr {$sense_y + 0.1}]

# rhigh taps: Metal4 from the top head down to the net's track in row M's channel
foreach name {R1 R2 R3 R4} {
    foreach {net spot} $res_tap($name) {
        lassign $spot hx top
        r m2 [expr {$hx - 0.2}] [expr {$top - 0.25}] [expr {$hx + 0.2}] [expr {$top + 0.25}]
        vias 2 4 [expr {$hx - 0.1}] [expr {$top - 0.1}] [expr {$hx + 0.1}] [expr {$top + 0.1}]
        set t [track_y M [lsearch $row_tracks(M) $net]]
        r m4 [expr {$hx - 0.15}] [expr {$t - 0.15}] [expr {$hx + 0.15}] $top
        vias 3 4 [expr {$hx - 0.1}] [expr {$t - 0.1}] [expr {$hx + 0.1}] [expr {$t + 0.1}]
        lappend taps(M,$net) $hx
    }
}

# Metal4 trunks {net x pin {row ...}}: a pin trunk runs up to the top edge
set trunks [list \
    outn $out_x(outn) 1 {P1 P2 N2 N1 M} \
    outp $out_x(outp) 1 {P1 P2 N2 N1 M} \
    inp [expr {$xc - 1.0}] 1 {P1 P2} \
    inn [expr {$xc + 1.0}] 1 {P1 P2} \
    vbp [expr {$xc - 16.0}] 1 {T} \
    vcm [expr {$xc + 16.0}] 1 {C} \
    sense $xc 0 {C M} \
    cmfb 10.0 0 {C N2 N1 M} \
    dummy [expr {$cell_w - 10.0}] 0 {C M} \
    tail [expr {$xc - 20.0}] 0 {T} \
    tail [expr {$xc + 20.0}] 0 {T}]
foreach {net x is_pin rows_on} $trunks {
    set ys {}
    foreach row $rows_on {
        set t [track_y $row [lsearch $row_tracks($row) $net]]
        vias 3 4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
        lappend taps($row,$net) $x
        lappend ys $t
    }
    switch $net {
        tail  { lappend ys [expr {$tail_bar + $bar_wide / 2.0}]
                vias 1 4 [expr {$x - 0.1}] [expr {$tail_bar + 0.3}] [expr {$x + 0.1}] [expr {$tail_bar + 0.5}] }
        sense { lappend ys $sense_y }
        outn - outp { lappend ys $plate_y(C1) $plate_y(C4) }
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $trunk_half}]
    set y1 [expr {$is_pin ? $cell_h : [tcl::mathfunc::max {*}$ys] + $trunk_half}]
    r m4 [expr {$x - $trunk_half}] $y0 [expr {$x + $trunk_half}] $y1
    if {$is_pin} { set pin_x($net) $x }
}

# tracks
foreach {name kind dir units tracks} $rows {
    foreach net $tracks {
        set xs $taps($name,$net)
        if {[llength $xs] < 2} { error "row $name net $net has [llength $xs] taps" }
        set t [track_y $name [lsearch $tracks $net]]
        r m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$t - $track_half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$t + $track_half}]
    }
}

# ports
foreach net {outn vbp inp inn vcm outp} {
    set x $pin_x($net)
    pin $net m4 [expr {$x - $pin_half}] [expr {$cell_h - $pin_tall}] [expr {$x + $pin_half}] $cell_h
}
pin vdd m3 0 $vdd_rail $cell_w $cell_h
pin vss m3 0 0 $cell_w $rail_wide

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "gm_cell: %.2f x %.2f um, box %.2f %.2f %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $x1 $y1]
gds write $out/gm_cell_magic.gds
quit -noprompt
