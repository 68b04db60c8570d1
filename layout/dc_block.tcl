# dc_block: four cap_rfcmim units 2 x 2, drawn for Magic in batch

# sizes
set cap_side 70.7
# unit pitch: neighbours share one guard ring
set pitch 79.9
# generator's plates from the unit centre: Metal5 bottom, TopMetal1 top
set m5_half 35.95
set tm1_half 35.15
set tm1_space 1.64
set tv1_in 0.32
set west_wide 12.0
# TopMetal2 rf strip: no square of 30 um may fit in it unslit (Slt.c)
set rf_wide 24.0
set east_wide 20.0
set pin_tall 20.0
# rf_sw strip by the pin, half its height
set strip_half 15.0
# vss rails off the rf strip
set rail_clear 3.0

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load dc_block -force
box values 0 0 0 0

# units
# The generator's feed tabs are off (tconnect, bconnect 0): each bottom plate is fed along its
# whole edge on the channel between the rows, each top plate leaves along its whole east edge.
set half [expr {$pitch / 2.0}]
set k 0
foreach row {0 1} {
    foreach col {0 1} {
        set cx [expr {($col - 0.5) * $pitch}]
        set cy [expr {($row - 0.5) * $pitch}]
        lassign [place C$k cap_rfcmim 0 0 n w $cap_side l $cap_side tconnect 0 bconnect 0] x1 y1 x2 y2
        select cell C$k
        move to [snap [expr {$cx - ($x2 - $x1) / 2.0}]]um [snap [expr {$cy - ($y2 - $y1) / 2.0}]]um
        incr k
    }
}

# array edges
set m5_x1 [expr {$half + $m5_half}]
set tm1_x1 [expr {$half + $tm1_half}]
# outer ring's Metal1 from the array's centre
set ring_out [expr {$half + 40.88}]
set ring_in [expr {$half + 39.02}]

# rf channel between the rows: Metal5 off both rows' plate edges, TopVia1, TopMetal1, TopVia2
# Each bottom plate is fed along its edge on the channel only. Channels on the outer edges, a
# TopMetal1 strip and a TopMetal2 spine west of the array gave about 70 fF of rf wiring to the
# substrate; the rf metal now lies over the array, where the plates and rf_sw shield it.
set isl_half [expr {$half - $tm1_half - $tm1_space}]
set isl_x1 [expr {$m5_x1 + $tv1_in}]
set isl_x0 [expr {-$isl_x1}]
set east_x0 [expr {$isl_x1 + $tm1_space}]
set east_x1 [expr {$east_x0 + $east_wide}]
set plate_gap [expr {$half - $m5_half}]
# Metal5 reaches 0.3 um onto each plate, clear of the MIM
set ch_half [expr {$plate_gap + 0.3}]
r m5 -$m5_x1 -$ch_half $m5_x1 $ch_half
r m6 $isl_x0 -$isl_half $isl_x1 $isl_half
r via5 -$m5_x1 [expr {-$isl_half + $tv1_in}] $m5_x1 [expr {$isl_half - $tv1_in}]
r via6 $isl_x0 -$isl_half $isl_x1 $isl_half

# rf: a TopMetal2 strip from the pin over the channel, the pin at its west end
set pin_x0 [expr {-$tm1_x1 - $tm1_space - $west_wide}]
set pin_x1 [expr {$pin_x0 + $west_wide}]
set rf_half [expr {$rf_wide / 2.0}]
r m7 $pin_x0 -$rf_half $isl_x1 $rf_half

# rf_sw: a TopMetal1 band over each row's top plates, both bands onto the pin
# The east strip stops at the pin: over bare substrate, it held most of rf_sw's capacitance there.
foreach cy [list [expr {-$half}] $half] {
    r m6 -$tm1_x1 [expr {$cy - $tm1_half}] $east_x0 [expr {$cy + $tm1_half}]
}
r m6 $east_x0 -$strip_half $east_x1 $strip_half

# vss: Metal2 rails on the outer ring's south, north and west sides, which the top straps
# The west rail keeps off the rf strip.
set rail_x0 [expr {-$ring_out}]
set rail_x1 [expr {-$ring_in}]
set rail_gap [expr {$rf_half + $rail_clear}]
foreach s {-1 1} {
    r m2 -$ring_out [expr {$s * $ring_out}] $ring_out [expr {$s * $ring_in}]
    r via1 [expr {-$ring_out + 0.1}] [expr {$s * ($ring_out - 0.1)}] [expr {$ring_out - 0.1}] [expr {$s * ($ring_in + 0.1)}]
    r m2 $rail_x0 [expr {$s * $ring_out}] $rail_x1 [expr {$s * $rail_gap}]
    r via1 [expr {$rail_x0 + 0.1}] [expr {$s * ($ring_in + 0.1)}] [expr {$rail_x1 - 0.1}] [expr {$s * ($rail_gap + 0.1)}]
}

# ports
pin rf m7 $pin_x0 [expr {-$pin_tall / 2.0}] $pin_x1 [expr {$pin_tall / 2.0}]
pin rf_sw m6 $east_x0 [expr {-$pin_tall / 2.0}] $east_x1 [expr {$pin_tall / 2.0}]
pin vss m2 [expr {-$ring_out}] [expr {-$ring_out}] $ring_out [expr {-$ring_in}]

# wire resistance
# From the pin to the plates' edges; the model holds the plates and their feed (wfeed).
# rf: pin centre to the island's west end on TopMetal2
seg rf m7 [expr {$isl_x0 - ($pin_x0 + $pin_x1) / 2.0}] $rf_wide 1.0
# along the channel, drawn off evenly over the plates' edges: a third of its length
set isl_tall [expr {2.0 * $isl_half}]
set run [expr {$isl_x1 - $isl_x0}]
seg rf {m7 m6} [expr {$run / 3.0}] [list $rf_wide $isl_tall] 1.0
cut rf via6 [cuts via6 $run $isl_tall] 1.0
cut rf via5 [cuts via5 [expr {2.0 * $m5_x1}] [expr {$isl_tall - 2.0 * $tv1_in}]] 1.0
# Metal5 from the channel's middle to each plate edge, four edges of a quarter each
for {set edge 0} {$edge < 4} {incr edge} {
    seg rf m5 $plate_gap [expr {2.0 * $m5_half}] 0.25
}

# rf_sw: across the column gap and the east plate, into the band's neck by the strip, and
# across the strip to the pin's centre; the neck spreads out to the band's width over half a
# width, R_sq ln(W / w) / 2
set plate_wide [expr {2.0 * $tm1_half}]
set neck [expr {$strip_half - ($half - $tm1_half)}]
foreach row {0 1} {
    seg rf_sw m6 [expr {$pitch - $plate_wide}] $plate_wide 0.25
    seg rf_sw m6 $plate_wide $plate_wide 0.25
    seg rf_sw m6 [expr {0.5 * log($plate_wide / $neck)}] 1.0 0.5
    seg rf_sw m6 [expr {$east_x0 - $tm1_x1}] $neck 0.5
    seg rf_sw m6 [expr {$east_wide / 2.0}] $neck 0.5
}

# rf wiring capacitance to substrate
# Area and perimeter terms of the kit's Magic extraction rules (default style), over what is not
# shielded by rf metal below; the plates' own Metal5 terms are taken off, as nampath.fingers does
# with the extracted capacitor. Metal5: the channel's area off the plates, and the outline of plates
# and channel less the plates' own outlines (their edges on the channel are inside now).
proc coefficients {layers} {
    set file [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech]
    set ours 0
    set found {}
    while {[gets $file line] >= 0} {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set ours [expr {"()" in [split [lindex $words 1] ","] || [lindex $words 1] eq "*"}]
            continue
        }
        lassign $words key layer - value
        if {$ours && $key in {defaultareacap defaultperimeter}} {
            foreach l $layers {
                if {$layer eq "all$l"} { dict set found $l $key $value }
            }
        }
    }
    close $file
    foreach l $layers {
        foreach key {defaultareacap defaultperimeter} {
            if {![dict exists $found $l $key]} { error "dc_block: no $key for $l in the extraction rules" }
        }
    }
    return $found
}
set coef [coefficients {m5 m6 m7}]
proc sub_af {layer area perimeter} {
    return [expr {$area * [dict get $::coef $layer defaultareacap] + $perimeter * [dict get $::coef $layer defaultperimeter]}]
}
set plate_in [expr {$half - $m5_half}]
set plate_side [expr {2.0 * $m5_half}]
set m5_area [expr {2.0 * $m5_x1 * 2.0 * $ch_half - 4.0 * $plate_side * ($ch_half - $plate_in)}]
set m5_outline [expr {8.0 * $m5_x1 + 4.0 * ($m5_x1 - $ch_half)}]
set m5_af [sub_af m5 $m5_area [expr {$m5_outline - 16.0 * $plate_side}]]
# TopMetal1: the island's ends past the channel
set tail [expr {$isl_x1 - $m5_x1}]
set m6_af [sub_af m6 [expr {2.0 * $tail * $isl_tall}] [expr {2.0 * $isl_tall + 4.0 * $tail}]]
# TopMetal2: west of the array, and over the gap between the columns' plates beyond the channel
set west_len [expr {-$m5_x1 - $pin_x0}]
set gap_band [expr {$half - $tm1_half - $ch_half}]
set m7_area [expr {$west_len * $rf_wide - $tail * $isl_tall + 2.0 * (2.0 * $plate_in) * $gap_band}]
set m7_af [sub_af m7 $m7_area [expr {$rf_wide + 2.0 * $west_len}]]
set rf_af [expr {$m5_af + $m6_af + $m7_af}]

# report
set report [open $out/dc_block_wires.txt w]
puts $report "# dc_block metal and via resistance, ohm, pin to the four plates' edges in parallel, typical and high metal corner"
puts $report [format "rf_ohm = %.4f" $strap(typ,rf)]
puts $report [format "rf_ohm_high = %.4f" $strap(max,rf)]
puts $report [format "rf_sw_ohm = %.4f" $strap(typ,rf_sw)]
puts $report [format "rf_sw_ohm_high = %.4f" $strap(max,rf_sw)]
puts $report "# rf-side wiring's capacitance to substrate, pF: Metal5 channel, TopMetal1 island and TopMetal2 strip, the plates' own terms off"
puts $report [format "rf_block_pf = %.4f" [expr {$rf_af * 1e-6}]]
close $report
puts [format "dc_block: rf wiring to substrate %.2f fF (Metal5 %.2f, TopMetal1 %.2f, TopMetal2 %.2f)" \
    [expr {$rf_af * 1e-3}] [expr {$m5_af * 1e-3}] [expr {$m6_af * 1e-3}] [expr {$m7_af * 1e-3}]]
puts [format "dc_block: rf %.4f ohm, rf_sw %.4f ohm at the high corner" $strap(max,rf) $strap(max,rf_sw)]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "dc_block: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write $out/dc_block_magic.gds
quit -noprompt
