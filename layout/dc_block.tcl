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
# TopMetal2 strips: no square of 30 um may fit in them unslit (Slt.c), junctions included
set tm2_wide 22.0
set east_wide 20.0
set pin_tall 20.0

set out build/layout

# drawing primitives
source [file join [file dirname [info script]] draw.tcl]

units microns
load dc_block -force
box values 0 0 0 0

# units
# The generator's feed tabs are off (tconnect, bconnect 0): each bottom plate is fed along its
# whole north and south edges, each top plate leaves along its whole east edge.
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
# south ring's Metal1 from the unit centre
set ring_out [expr {$half + 40.88}]
set ring_in [expr {$half + 39.02}]

# rf channels south, middle, north: Metal5 off both plate edges, TopVia1, TopMetal1, TopVia2
# A channel's island keeps the TopMetal1 space from the top plates on either side.
set isl_half [expr {$half - $tm1_half - $tm1_space}]
set isl_x0 [expr {-$tm1_x1 - $tm1_space - $west_wide}]
set isl_x1 [expr {$m5_x1 + $tv1_in}]
set east_x0 [expr {$isl_x1 + $tm1_space}]
set east_x1 [expr {$east_x0 + $east_wide}]
set plate_gap [expr {$half - $m5_half}]
foreach cy [list [expr {-$pitch}] 0.0 $pitch] {
    set y0 [expr {$cy - $isl_half}]
    set y1 [expr {$cy + $isl_half}]
    # Metal5 reaches 0.3 um onto each plate, clear of the MIM
    set m5_y0 [expr {$cy == -$pitch ? $y0 : $cy - $plate_gap - 0.3}]
    set m5_y1 [expr {$cy == $pitch ? $y1 : $cy + $plate_gap + 0.3}]
    r m5 -$m5_x1 $m5_y0 $m5_x1 $m5_y1
    r m6 $isl_x0 $y0 $isl_x1 $y1
    r via5 -$m5_x1 [expr {$y0 + $tv1_in}] $m5_x1 [expr {$y1 - $tv1_in}]
    r via6 $isl_x0 $y0 $isl_x1 $y1
}

# rf: west TopMetal1 strip, a TopMetal2 spine over it and a TopMetal2 strip over each channel
set top_y [expr {$pitch + $isl_half}]
set west_x1 [expr {$isl_x0 + $west_wide}]
r m6 $isl_x0 -$top_y $west_x1 $top_y
r via6 $isl_x0 -$top_y $west_x1 $top_y
r m7 $isl_x0 -$top_y [expr {$isl_x0 + $tm2_wide}] $top_y
r m7 $isl_x0 [expr {-$tm2_wide / 2.0}] $isl_x1 [expr {$tm2_wide / 2.0}]
foreach s {1 -1} {
    r m7 $isl_x0 [expr {$s * $top_y}] $isl_x1 [expr {$s * ($top_y - $tm2_wide)}]
}

# rf_sw: a TopMetal1 band over each row's top plates, east strip
foreach cy [list [expr {-$half}] $half] {
    r m6 -$tm1_x1 [expr {$cy - $tm1_half}] $east_x0 [expr {$cy + $tm1_half}]
}
r m6 $east_x0 [expr {-$half - $tm1_half}] $east_x1 [expr {$half + $tm1_half}]

# vss rail on the south ring
r m2 [expr {-$ring_out}] [expr {-$ring_out}] $ring_out [expr {-$ring_in}]
r via1 [expr {-$ring_out + 0.1}] [expr {-$ring_out + 0.1}] [expr {$ring_out - 0.1}] [expr {-$ring_in - 0.1}]

# ports
pin rf m7 $isl_x0 [expr {-$pin_tall / 2.0}] $west_x1 [expr {$pin_tall / 2.0}]
pin rf_sw m6 $east_x0 [expr {-$pin_tall / 2.0}] $east_x1 [expr {$pin_tall / 2.0}]
pin vss m2 [expr {-$ring_out}] [expr {-$ring_out}] $ring_out [expr {-$ring_in}]

# wire resistance
# From the pin to the plates' edges; the model holds the plates and their feed (wfeed).
# rf: pin across the west strip, both top metals
seg rf {m7 m6} $west_wide $pin_tall 1.0
# up the spine to each outer channel
foreach side {south north} {
    seg rf {m7 m6} [expr {$pitch - $pin_tall / 2.0}] [list $tm2_wide $west_wide] 0.25
}
# along each channel, drawn off evenly: a third of its length
set isl_tall [expr {2.0 * $isl_half}]
set run [expr {$isl_x1 - $west_x1}]
set via_tall [expr {$isl_tall - 2.0 * $tv1_in}]
foreach share {0.25 0.5 0.25} {
    seg rf {m7 m6} [expr {$run / 3.0}] [list $tm2_wide $isl_tall] $share
    cut rf via6 [cuts via6 $run $isl_tall] $share
    cut rf via5 [cuts via5 [expr {2.0 * $m5_x1}] $via_tall] $share
}
# Metal5 from the channel's middle to each plate edge, eight edges of an eighth each
for {set edge 0} {$edge < 8} {incr edge} {
    seg rf m5 $plate_gap [expr {2.0 * $m5_half}] 0.125
}

# rf_sw: across the column gap and the east plate, then to the strip and down it to the pin
set plate_wide [expr {2.0 * $tm1_half}]
foreach row {0 1} {
    seg rf_sw m6 [expr {$pitch - $plate_wide}] $plate_wide 0.25
    seg rf_sw m6 $plate_wide $plate_wide 0.25
    seg rf_sw m6 [expr {($east_x0 + $east_x1) / 2.0 - $tm1_x1}] $plate_wide 0.5
    seg rf_sw m6 [expr {$half - $pin_tall / 2.0}] $east_wide 0.5
}

# report
set report [open $out/dc_block_wires.txt w]
puts $report "# dc_block metal and via resistance, ohm, pin to the four plates' edges in parallel, typical and high metal corner"
puts $report [format "rf_ohm = %.4f" $strap(typ,rf)]
puts $report [format "rf_ohm_high = %.4f" $strap(max,rf)]
puts $report [format "rf_sw_ohm = %.4f" $strap(typ,rf_sw)]
puts $report [format "rf_sw_ohm_high = %.4f" $strap(max,rf_sw)]
close $report

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "dc_block: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write $out/dc_block_magic.gds
quit -noprompt
