# resonator: two gm_cells, res_caps and cap_bank of one gyrator-C resonator, drawn for Magic in batch

# sizes
# Bottom up: cap_bank, the gm pair, the channel, and res_caps turned so that its C_xg column and
# the x spines over it lie along the north edge, its y pins south. vss trunk west, vdd trunk east,
# the x risers and every signal pin on the east edge, which faces the core's axis in the I copy.
set rc_x 2.0
set rc_w 230.16
set rc_h 215.52
set cb_x 19.5
set cb_w 208.3
set cb_h 277.75
set gm_w 88.0
set gm_h 107.11
set gm_in 27.0
set code_gap 6.25
set chan_h 11.0
# channel tracks off the gm pair's top edge {net layer centre width}
set tracks {vbp m3 1.0 0.5 vcm m3 2.0 0.5 xn m3 3.5 1.0 xp m3 5.0 1.0 yn m5 7.0 1.0 yp m5 8.5 1.0}
set y_riser {yn 13.0 yp 16.0}
set y_wide 1.0
set code_y0 1.0
set code_pitch 1.0
set code_wide 0.5
set trunk_vss {0.0 5.0}
set trunk_vdd {229.5 234.0}
# Metal5 straps from the vss trunk onto cap_bank's west ring side
set bank_straps {40.0 140.0 240.0}
set riser_gap 1.8
set riser_w 3.0
set edge_gap 2.0
# x ports on the east edge level with res_caps' x pins, its TopMetal2 spines, which the port
# lines continue straight across the east strip: xp and xn alike, mirrored about the column's axis
set edge_wide 1.0

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

gds readonly true
foreach child {gm_cell res_caps cap_bank} { gds read $out/$child.gds }

units microns
load resonator -force
box values 0 0 0 0

# child placed with its bounding box's lower-left at x y
proc put {name cell orient x y wide tall} {
    switch $orient {
        0  { set px $x; set py $y }
        v  { set px $x; set py [expr {$y + $tall}] }
        90 { set px $x; set py [expr {$y + $tall}] }
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${px}um ${py}um
    identify $name
}

proc pin_at {inst label} {
    goto $inst/$label
    return [box values]
}

# placement
put bank cap_bank v $cb_x 0 $cb_w $cb_h
set gm_y [expr {$cb_h + $code_gap}]
set gm_x [expr {$rc_x + $gm_in}]
put gm_a gm_cell 0 $gm_x $gm_y $gm_w $gm_h
put gm_b gm_cell 0 [expr {$gm_x + $gm_w}] $gm_y $gm_w $gm_h
set top_g [expr {$gm_y + $gm_h}]
set rc_y [expr {$top_g + $chan_h}]
put caps res_caps 90 $rc_x $rc_y $rc_w $rc_h
set rc_top [expr {$rc_y + $rc_h}]

# east strip
lassign $trunk_vss sx0 sx1
lassign $trunk_vdd vx0 vx1
set riser_x(xp) [expr {$vx1 + $riser_gap + $riser_w / 2.0}]
set riser_x(xn) [expr {$riser_x(xp) + $riser_w + 2.0}]
set edge [expr {$riser_x(xn) + $riser_w / 2.0 + $edge_gap}]

# x lines: res_caps' x pins out to the east edge
foreach net {xp xn} {
    lassign [pin_at caps $net] px0 py0 px1 py1
    set line_y0($net) $py0
    set line_y1($net) $py1
    set pin_y($net) [expr {($py0 + $py1) / 2.0}]
    set caps_pin_x($net) [expr {($px0 + $px1) / 2.0}]
}

# gm pins
foreach inst {gm_a gm_b} {
    foreach net {outn vbp inp inn vcm outp} {
        lassign [pin_at $inst $net] x1 - x2
        set gm_pin($inst,$net) [expr {($x1 + $x2) / 2.0}]
    }
}
set stubs [list \
    yn $gm_pin(gm_a,outn) vbp $gm_pin(gm_a,vbp) xp $gm_pin(gm_a,inp) xn $gm_pin(gm_a,inn) \
    vcm $gm_pin(gm_a,vcm) yp $gm_pin(gm_a,outp) \
    xp $gm_pin(gm_b,outn) vbp $gm_pin(gm_b,vbp) yp $gm_pin(gm_b,inp) yn $gm_pin(gm_b,inn) \
    vcm $gm_pin(gm_b,vcm) xn $gm_pin(gm_b,outp)]
foreach {net layer centre wide} $tracks {
    set track($net) [list $layer [expr {$top_g + $centre}] $wide]
    set reach($net) {}
}

# channel: Metal4 stubs up from the gm pins onto the tracks
foreach {net x} $stubs {
    lassign $track($net) layer y wide
    r m4 [expr {$x - 0.5}] [expr {$top_g - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    if {$layer eq "m3"} {
        vias 3 4 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    } else {
        vias 4 5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    lappend reach($net) $x
}

# res_caps y pins down onto the y tracks
foreach net {yp yn} {
    lassign [pin_at caps $net] x1 - x2
    set x [expr {($x1 + $x2) / 2.0}]
    lassign $track($net) - y
    r m6 [expr {$x - 1.0}] [expr {$y - 0.82}] [expr {$x + 1.0}] [expr {$rc_y + 0.5}]
    vias 5 6 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    lappend reach($net) $x
}

# y tracks west onto their risers, risers down to cap_bank's y pins
foreach {net x} $y_riser {
    lassign $track($net) layer y wide
    lappend reach($net) $x
    lassign [pin_at bank $net] px1 py1 px2 py2
    set py [expr {($py1 + $py2) / 2.0}]
    r m4 [expr {$x - $y_wide / 2.0}] [expr {$py - 0.5}] [expr {$x + $y_wide / 2.0}] [expr {$y + 0.5}]
    vias 4 5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r m3 [expr {$x - 0.5}] [expr {$py - 0.5}] [expr {$px1 + 0.5}] [expr {$py + 0.5}]
    vias 3 4 [expr {$x - 0.3}] [expr {$py - 0.3}] [expr {$x + 0.3}] [expr {$py + 0.3}]
}

# x tracks east onto their risers; vbp and vcm out to the edge
foreach net {xp xn} { lappend reach($net) $riser_x($net) }
foreach net {vbp vcm} { lappend reach($net) $edge }
foreach {net layer centre wide} $tracks {
    lassign $track($net) layer y wide
    set x0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
    set x1 [expr {[tcl::mathfunc::max {*}$reach($net)] + ($net in {vbp vcm} ? 0.0 : 0.5)}]
    r $layer $x0 [expr {$y - $wide / 2.0}] $x1 [expr {$y + $wide / 2.0}]
    set span($net) [expr {$x1 - $x0}]
}

# x risers: Metal3 track up to TopMetal1, TopMetal1 up under the x line, TopVia2 onto it
# The gm_cells' x current is small, so the risers branch off the port lines.
foreach net {xp xn} {
    set x $riser_x($net)
    lassign $track($net) - y
    vias 3 5 [expr {$x - 1.2}] [expr {$y - 0.4}] [expr {$x + 1.2}] [expr {$y + 0.4}]
    r via5 [expr {$x - 1.18}] [expr {$y - 0.4}] [expr {$x + 1.18}] [expr {$y + 0.4}]
    r m6 [expr {$x - $riser_w / 2.0}] [expr {$y - 0.72}] [expr {$x + $riser_w / 2.0}] $line_y1($net)
    vias 6 7 [expr {$x - 1.0}] [expr {$line_y0($net) + 0.5}] [expr {$x + 1.0}] [expr {$line_y1($net) - 0.5}]
    set riser_len($net) [expr {$line_y1($net) - $y + 0.72}]
}

# x lines: TopMetal2 as wide as the spines, from res_caps' pins across the supply trunk and the
# risers to the port
foreach net {xp xn} {
    r m7 [expr {$rc_x + $rc_w - 2.0}] $line_y0($net) $edge $line_y1($net)
    set wide [expr {$line_y1($net) - $line_y0($net)}]
    seg $net m7 [expr {$edge - $caps_pin_x($net)}] $wide 1.0
    set line_len($net) [expr {$edge - $caps_pin_x($net)}]
    set line_wide($net) $wide
}

# supplies: TopMetal1 trunks over res_caps' rails, vss west and vdd east
r m6 $sx0 0 $sx1 [expr {$rc_top - 0.5}]
r m6 $vx0 0 $vx1 [expr {$rc_top - 0.5}]
vias 4 6 [expr {$rc_x + 0.6}] [expr {$rc_y + 1.0}] [expr {$rc_x + 2.4}] [expr {$rc_top - 1.0}]
vias 4 6 [expr {$vx0 + 0.5}] [expr {$rc_y + 1.0}] [expr {$vx0 + 2.3}] [expr {$rc_top - 1.0}]
# gm rails on Metal3: vss (bottom) west, vdd (top) east
set gm_x1 [expr {$gm_x + 2 * $gm_w}]
r m3 [expr {$sx0 + 0.5}] $gm_y $gm_x [expr {$gm_y + 2.5}]
vias 3 6 [expr {$sx0 + 1.0}] [expr {$gm_y + 0.2}] [expr {$sx1 - 1.0}] [expr {$gm_y + 2.3}]
r m3 $gm_x1 [expr {$top_g - 2.5}] [expr {$vx1 - 0.5}] $top_g
vias 3 6 [expr {$vx0 + 0.5}] [expr {$top_g - 2.3}] [expr {$vx1 - 0.5}] [expr {$top_g - 0.2}]
# cap_bank's vss ring: Metal5 straps from the trunk onto its west side
foreach y $bank_straps {
    r m5 [expr {$sx0 + 0.5}] [expr {$y - 1.0}] [expr {$cb_x + 2.0}] [expr {$y + 1.0}]
    vias 5 6 [expr {$sx0 + 0.8}] [expr {$y - 0.6}] [expr {$sx1 - 0.8}] [expr {$y + 0.6}]
}

# codes: Metal4 up from cap_bank's pins, Metal3 east to the edge
foreach k {0 1 2 3} {
    lassign [pin_at bank code$k] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$cb_h + $code_y0 + $k * $code_pitch}]
    r m4 $x1 $y1 $x2 [expr {$y + 0.25}]
    vias 3 4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m3 [expr {$x - 0.3}] [expr {$y - $code_wide / 2.0}] $edge [expr {$y + $code_wide / 2.0}]
    set code_y($k) $y
}

# ports
foreach net {xp xn} {
    pin $net m7 [expr {$edge - $edge_wide}] $line_y0($net) $edge $line_y1($net)
}
foreach k {3 2 1 0} {
    pin code$k m3 [expr {$edge - 1.0}] [expr {$code_y($k) - $code_wide / 2.0}] $edge [expr {$code_y($k) + $code_wide / 2.0}]
}
foreach net {vbp vcm} {
    lassign $track($net) layer y wide
    pin $net m3 [expr {$edge - 1.0}] [expr {$y - $wide / 2.0}] $edge [expr {$y + $wide / 2.0}]
}
pin vdd m6 $vx0 0 $vx1 2.0
pin vss m6 $sx0 0 $sx1 2.0

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "resonator: %.2f x %.2f um, box %.2f %.2f %.2f %.2f" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $x1 $y1]
puts [format "resonator: x pins at y %.2f (xp) and %.2f (xn), %.2f um wide, east edge x %.2f" $pin_y(xp) $pin_y(xn) $line_wide(xp) $edge]
puts [format "resonator: x tracks %.1f / %.1f, risers %.1f / %.1f, x lines %.2f / %.2f um (xp / xn)" \
    $span(xp) $span(xn) $riser_len(xp) $riser_len(xn) $line_len(xp) $line_len(xn)]
# res_caps' own share: from its x pins along the spines and down the unit stacks
set file [open $out/res_caps_wires.txt]
set land [dict create]
foreach line [split [read $file] "\n"] {
    if {[regexp {^\s*(x_land_ohm\S*)\s*=\s*(\S+)} $line - name value]} { dict set land $name $value }
}
close $file
set report [open $out/resonator_wires.txt w]
puts $report "# metal and vias from each x port to res_caps' x pin, and on along that pin, its TopMetal2 spine, and down the unit stacks to the C_xg units' bars, ohm, typical and high metal corner"
foreach net {xp xn} {
    foreach corner {typ max} tag {"" _high} {
        if {![dict exists $land x_land_ohm${tag}_$net]} { error "resonator: $out/res_caps_wires.txt lacks x_land_ohm${tag}_$net" }
        puts $report [format "x_ohm%s_%s = %.3f" $tag $net [expr {$strap($corner,$net) + [dict get $land x_land_ohm${tag}_$net]}]]
    }
    puts [format "resonator: %s port to res_caps' pin %.4f ohm, pin to the units %.4f ohm at the high corner" \
        $net $strap(max,$net) [dict get $land x_land_ohm_high_$net]]
}
close $report
gds write $out/resonator_magic.gds
# a via area too small for its cuts is only a feedback entry
for {set i 1} {$i <= [feedback count]} {incr i} { feedback find $i; puts "resonator: [feedback why] at [box values]" }
quit -noprompt
