# Drawing primitives and wire-resistance bookkeeping shared by the layout scripts

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via stack; inner metals stretched to the minimum area
proc vias {lo hi x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    for {set m $lo} {$m <= $hi} {incr m} {
        set grow [expr {$m == 6 ? 0.32 : ($m == 7 ? 0.0 : 0.05)}]
        set xa [expr {$x1 - $grow}]
        set xb [expr {$x2 + $grow}]
        set ya [expr {$y1 - $grow}]
        set yb [expr {$y2 + $grow}]
        set short [expr {0.16 / ($xb - $xa) - ($yb - $ya)}]
        if {$m > $lo && $m < $hi && $m < 6 && $short > 0} {
            set ya [expr {$ya - $short / 2.0}]
            set yb [expr {$yb + $short / 2.0}]
        }
        r m$m $xa $ya $xb $yb
    }
    for {set m $lo} {$m < $hi} {incr m} {
        r via$m $x1 $y1 $x2 $y2
    }
}

proc place {name device x y orient args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    switch $orient {
        fy  {upsidedown}
        fx  {sideways}
        fxy {upsidedown; sideways}
        cw  {clockwise 90}
    }
    move to ${x}um ${y}um
    return [box values]
}

# label centre
# a device with its first strip (D0) at x and its centre at y; returns the strip pitch and the gate's y
proc place_strips {name device x y args} {
    lassign [place $name $device $x 20 n {*}$args] bx0 by0
    lassign [at $name/D0] sx sy
    select cell $name
    move to [snap [expr {$bx0 + $x - $sx}]]um [snap [expr {$by0 + $y - $sy}]]um
    lassign [at $name/S1] sx1
    lassign [at $name/G] - gy
    return [list [expr {$sx1 - $x}] $gy]
}

proc at {name} {
    goto $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# strap resistance
# With the channel dominant the four units share a path's current equally, so a segment that
# carries a share of it adds R * share^2; this is the units-in-parallel sum, written per segment.
# sheet and cut resistance of the kit's Magic extraction rules, typical and high corner
set sheet_typ {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
set sheet_max {m1 0.135 m2 0.103 m3 0.103 m4 0.103 m5 0.103 m6 0.021 m7 0.0145}
set via_typ {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set via_max {via1 20.0 via2 20.0 via3 20.0 via4 20.0 via5 4.0 via6 2.2}
# border, cut and space of Magic's GDS output; via1 to via4 arrays 1.43 um wide space by 0.29
set via_rule {via1 {0.005 0.19 0.22} via2 {0.005 0.19 0.22} via3 {0.005 0.19 0.22} \
              via4 {0.005 0.19 0.22} via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}}

# cuts as Magic's GDS output places them
proc cuts {via wide tall} {
    lassign [dict get $::via_rule $via] border cut space
    if {$via in {via1 via2 via3 via4} && min($wide, $tall) >= 1.43} { set space 0.29 }
    set count 1
    foreach size [list $wide $tall] {
        set count [expr {$count * max(0, int(floor(($size - 2 * $border + $space) / ($cut + $space))))}]
    }
    return $count
}

# resistance summed so far on one path, zero before its first segment
proc wire {corner path} {
    if {![info exists ::strap($corner,$path)]} { return 0.0 }
    return $::strap($corner,$path)
}

# metal segment, layers in parallel; one width, or one for each layer
proc seg {paths layers length width share} {
    if {[llength $width] == 1} { set width [lrepeat [llength $layers] $width] }
    foreach corner {typ max} {
        set conductance 0.0
        foreach layer $layers wide $width {
            set conductance [expr {$conductance + $wide / [dict get [set ::sheet_$corner] $layer]}]
        }
        foreach path $paths {
            set ::strap($corner,$path) [expr {[wire $corner $path] + $length / $conductance * $share * $share}]
        }
    }
}

proc cut {paths via count share} {
    foreach corner {typ max} {
        foreach path $paths {
            set ::strap($corner,$path) [expr {[wire $corner $path] + [dict get [set ::via_$corner] $via] / $count * $share * $share}]
        }
    }
}

# first strip, pitch and gate of a placed device
proc strips {name} {
    set xs {}
    foreach label {D0 S0 D1 S1 D S} {
        if {[catch {goto $name/$label}]} continue
        lassign [box values] x1 y1 x2 y2
        # goto leaves the box on the cell when the label is missing
        if {$x2 - $x1 > 0.5} continue
        lappend xs [expr {($x1 + $x2) / 2.0}]
        set sy [expr {($y1 + $y2) / 2.0}]
    }
    set xs [lsort -real -unique $xs]
    lassign [at $name/G] - gy
    return [list [lindex $xs 0] $sy [expr {[lindex $xs 1] - [lindex $xs 0]}] $gy]
}

