namespace eval gintar::spst_rules {
    variable sizes_file designs/spst.sizes
    variable device_gap 21.0      ;# between the isolation wells of neighbouring devices
    variable mid_drop 4.0         ;# M2's well below the spiral's outer edge
    variable side_drop 6.0        ;# M1 and M3 below M2, so that the node lines clear M2's drain
    variable node_height 7.0      ;# TopMetal2 of the node lines above the outer drain buses
    variable lead_width 10.0
    variable lead_thickness 0.98  ;# Metal4 and Metal5
    variable ground_gap 6.0       ;# line to coplanar ground
    variable port_length 20.0     ;# TopMetal2 of each port past its DC block
    variable metals {m1 m2 m3 m4 m5 m6 m7}
    variable contacts {m2c m3c via3 via4 via5 via6}
    variable stages 3
    variable top ""               ;# cell being assembled
    variable keepout {}           ;# TopVia2 boxes of the cell being assembled
    variable hole 4.0             ;# ground plane holes, Slt.c.TM2
    variable hole_pitch 14.0
}

# SIZES AND OPTIONS

# Every size of the file can be given as an option of the same name
proc gintar::spst {name args} {
    namespace upvar ::gintar::spst_rules sizes_file sizes_file stages allowed_stages
    gintar::check_name gintar::spst $name
    set path $sizes_file
    set k ""
    set stages $allowed_stages
    set overrides [dict create]
    if {[llength $args] % 2} {
        error "gintar::spst: options come in pairs, got \"$args\""
    }
    set given {}
    foreach {option value} $args {
        if {$option in $given} {
            error "gintar::spst: option $option is given twice"
        }
        lappend given $option
        switch -- $option {
            -sizes { set path $value }
            -stages { set stages $value }
            -k { set k $value }
            default {
                if {[string index $option 0] ne "-"} {
                    error "gintar::spst: expected an option, got \"$option\""
                }
                dict set overrides [string range $option 1 end] $value
            }
        }
    }
    if {![regexp {^[0-9]+$} $stages] || $stages != $allowed_stages} {
        error "gintar::spst: -stages $stages is refused; the hybrid network has one centre tap and is drawn with $allowed_stages stages only"
    }
    set sizes [gintar::read_sizes $path]
    dict for {key value} $overrides {
        if {![dict exists $sizes $key]} {
            error "gintar::spst: unknown option \"-$key\", expected -sizes, -stages, -k or a size of $path: [join [dict keys $sizes] {, }]"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "gintar::spst: -$key is \"$value\", not a positive number"
        }
        dict set sizes $key $value
    }
    if {$k ne ""} {
        if {![string is double -strict $k]} {
            error "gintar::spst: -k is \"$k\", not a number"
        }
        set row [gintar::spiral_for_k [dict get $sizes spiral_half_nh] $k]
        foreach {size column} {spiral_turns turns spiral_outer_um od_um spiral_width_um width_um
                               spiral_space_um space_um spiral_half_nh half_nh spiral_k k
                               spiral_rdc_ohm rdc_half_ohm} {
            dict set sizes $size [dict get $row $column]
        }
    }
    foreach size {device_fingers spiral_turns} {
        set count [dict get $sizes $size]
        if {![string is double -strict $count] || $count != round($count)} {
            error "gintar::spst: $size is $count, not a whole number"
        }
        dict set sizes $size [expr {int(round($count))}]
    }

    gintar::spst_spiral_row $sizes
    set parts [gintar::spst_parts $name $sizes]
    addpath $gintar::mag_dir
    set gintar::spst_rules::top $name
    set gintar::spst_rules::keepout {}
    gintar::new_cell $name
    gintar::draw_spst $sizes $parts
    gintar::save_cell $name
    gintar::spst_schematic $name $sizes
    return $name
}

# Side of a square cap_cmim plate for a capacitance at cap_typ, on the grid
proc gintar::cmim_side {pf} {
    namespace upvar ::gintar::cblock_rules area_ff area_ff edge_ff edge_ff
    set farads [expr {$pf * 1000.0}]
    set side [expr {(-4.0 * $edge_ff + sqrt(16.0 * $edge_ff ** 2 + 4.0 * $area_ff * $farads)) / (2.0 * $area_ff)}]
    return [gintar::to_grid $side]
}

# The primitives of the switch, drawn as its subcells
proc gintar::spst_parts {name sizes} {
    set parts [dict create]
    dict set parts device [gintar::shunt ${name}_device -w [dict get $sizes device_finger_um] \
        -nf [dict get $sizes device_fingers] -l [dict get $sizes device_length_um]]
    dict set parts spiral [gintar::spiral ${name}_spiral -turns [dict get $sizes spiral_turns] \
        -od [dict get $sizes spiral_outer_um] -width [dict get $sizes spiral_width_um] \
        -space [dict get $sizes spiral_space_um] -tap center]
    foreach {part size} {block block_pf gatecap gate_bypass_pf ctlbcap ctlb_bypass_pf} {
        set side [gintar::cmim_side [dict get $sizes $size]]
        dict set parts $part [gintar::cblock ${name}_$part -w $side -l $side]
    }
    foreach {part size} {rgate gate_feed_kohm rpwell pwell_feed_kohm rnwell nwell_feed_kohm} {
        dict set parts $part [gintar::rbias ${name}_$part -kohm [dict get $sizes $size]]
    }
    foreach {part size} {rbias rbias_kohm rdown rdown_kohm} {
        set kohm [dict get $sizes $size]
        dict set parts $part [gintar::rbias ${name}_$part -kohm $kohm -bends [gintar::divider_bends $kohm]]
    }
    foreach part [dict keys $parts] {
        set cell [dict get $parts $part]
        dict set parts ${part}_ports [gintar::cell_ports $cell]
        dict set parts ${part}_bbox [gintar::cell_bbox $cell]
    }
    set turns [dict get $sizes spiral_turns]
    dict set parts hole [expr {[dict get $sizes spiral_outer_um] - 2.0 * $turns * [dict get $sizes spiral_width_um]
        - 2.0 * ($turns - 1) * [dict get $sizes spiral_space_um]}]
    return $parts
}

# CENTRE TAP LEAD
# Partial self inductance of a straight bar, the formula that make pex applies
# to the drawn lead on Metal4 and Metal5 together
proc gintar::lead_nh {length} {
    set section [expr {$gintar::spst_rules::lead_width + $gintar::spst_rules::lead_thickness}]
    return [expr {2e-4 * $length * (log(2.0 * $length / $section) + 0.5 + 0.2235 * $section / $length)}]
}

proc gintar::lead_length {nh} {
    set low 1.0
    set high 5000.0
    if {$nh <= [gintar::lead_nh $low] || $nh >= [gintar::lead_nh $high]} {
        error "gintar::spst: lead_nh $nh nH is outside what a straight lead can give"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gintar::lead_nh $middle] < $nh} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [gintar::to_grid [expr {($low + $high) / 2.0}]]
}

# PLACEMENT HELPERS

# Lines of a saved cell's .mag view
proc gintar::mag_lines {cell} {
    variable mag_dir
    set path [file join $mag_dir $cell.mag]
    if {[catch {open $path r} channel]} {
        error "gintar::mag_lines: can't read \"$path\""
    }
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# Port rectangles of a saved cell, in um: {name {layer x0 y0 x1 y1}}
proc gintar::cell_ports {cell} {
    set lines [gintar::mag_lines $cell]
    set scale 0.01
    set ports [dict create]
    foreach line $lines {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) [0-9]+ (\S+)$} $line -> \
                layer x0 y0 x1 y1 label]} {
            dict set ports $label [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $ports
}

# Bounding box of a saved primitive's paint, in um, from its .mag view
proc gintar::cell_bbox {cell} {
    set lines [gintar::mag_lines $cell]
    set scale 0.01
    set layer ""
    set box {}
    foreach line $lines {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^use } $line]} {
            error "gintar::cell_bbox: $cell holds subcells"
        } elseif {$layer ni {checkpaint labels} && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x0 y0 x1 y1]} {
            set rect [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            if {$box eq ""} {
                set box $rect
            } else {
                set box [list [expr {min([lindex $box 0], [lindex $rect 0])}] [expr {min([lindex $box 1], [lindex $rect 1])}] \
                    [expr {max([lindex $box 2], [lindex $rect 2])}] [expr {max([lindex $box 3], [lindex $rect 3])}]]
            }
        }
    }
    if {$box eq ""} {
        error "gintar::cell_bbox: the view of $cell holds no paint"
    }
    return $box
}

# Places a cell with its own origin at x y, turned by 0 or 180 degrees
proc gintar::place {cell x y {turn 0}} {
    gintar::set_box $x $y $x $y
    set at [list child 0 0 parent [format %.3fum [gintar::to_grid $x]] [format %.3fum [gintar::to_grid $y]]]
    if {$turn == 0} {
        getcell $cell {*}$at
    } else {
        getcell $cell 180 {*}$at
    }
    if {[lsearch -exact [cellname list children $gintar::spst_rules::top] $cell] < 0} {
        error "gintar::place: $cell could not be placed"
    }
}

# A port rectangle moved to where the cell is placed
proc gintar::placed {rect x y {turn 0}} {
    lassign $rect layer x0 y0 x1 y1
    if {$turn == 0} {
        return [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
    }
    return [list $layer [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x - $x0}] [expr {$y - $y0}]]
}

# Contacts from metal level low to level high (1 is Metal1, 7 TopMetal2) on one box
# Each metal is painted past the contact box, because Magic cuts its vias
# with less enclosure than TV1.d asks of TopMetal1
proc gintar::stack {low high x0 y0 x1 y1} {
    for {set level $low} {$level < $high} {incr level} {
        gintar::rect [lindex $gintar::spst_rules::contacts [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
    if {$high == 7} {
        lappend gintar::spst_rules::keepout [list $x0 $y0 $x1 $y1]
    }
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 5 ? 0.45 : 0.1}]
        gintar::metal $level [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

proc gintar::metal {level x0 y0 x1 y1} {
    gintar::rect [lindex $gintar::spst_rules::metals [expr {$level - 1}]] $x0 $y0 $x1 $y1
}

proc gintar::top_via {x0 y0 x1 y1} {
    gintar::rect via6 $x0 $y0 $x1 $y1
    lappend gintar::spst_rules::keepout [list $x0 $y0 $x1 $y1]
}

# Square holes in the TopMetal2 ground, on one lattice over all its
# rectangles, each held 2.5 um inside one rectangle and clear of every
# TopVia2, window and other hole, so that no part of the ground is wider
# than Slt.c.TM2 allows. A hole that would meet a via moves just past it.
proc gintar::hole_ground {rects} {
    namespace upvar ::gintar::spst_rules hole hole hole_pitch pitch keepout keepout
    set x0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    for {set x [expr {$x0 + 3.0}]} {$x + $hole <= $x1} {set x [expr {$x + $pitch}]} {
        for {set y [expr {$y0 + 3.0}]} {$y + $hole <= $y1} {set y [expr {$y + $pitch}]} {
            set candidates [list [list $x $y]]
            set blocking [gintar::hole_blocked $x $y]
            if {$blocking ne ""} {
                lassign $blocking kx0 ky0 kx1 ky1
                set candidates [list [list [expr {$kx1 + 2.55}] $y] [list [expr {$kx0 - 2.55 - $hole}] $y] \
                    [list $x [expr {$ky1 + 2.55}]] [list $x [expr {$ky0 - 2.55 - $hole}]]]
            }
            foreach candidate $candidates {
                lassign $candidate cx cy
                if {[gintar::hole_inside $cx $cy $rects] && [gintar::hole_blocked $cx $cy] eq ""} {
                    gintar::set_box $cx $cy [expr {$cx + $hole}] [expr {$cy + $hole}]
                    erase m7
                    lappend keepout [list $cx $cy [expr {$cx + $hole}] [expr {$cy + $hole}]]
                    break
                }
            }
        }
    }
}

proc gintar::hole_inside {x y rects} {
    set hole $gintar::spst_rules::hole
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        if {$x >= $rx0 + 2.5 && $y >= $ry0 + 2.5 && $x + $hole <= $rx1 - 2.5 && $y + $hole <= $ry1 - 2.5} {
            return 1
        }
    }
    return 0
}

# The first TopVia2 box, window or hole that a hole at x y would come within
# 2.5 um of, or ""
proc gintar::hole_blocked {x y} {
    set hole $gintar::spst_rules::hole
    foreach box $gintar::spst_rules::keepout {
        lassign $box kx0 ky0 kx1 ky1
        if {$x < $kx1 + 2.5 && $x + $hole > $kx0 - 2.5 && $y < $ky1 + 2.5 && $y + $hole > $ky0 - 2.5} {
            return $box
        }
    }
    return ""
}

proc gintar::label_net {name layer x0 y0 x1 y1} {
    gintar::set_box $x0 $y0 $x1 $y1
    label $name c $layer
}

# ASSEMBLY

proc gintar::draw_spst {sizes parts} {
    namespace upvar ::gintar::spst_rules device_gap device_gap mid_drop mid_drop side_drop side_drop \
        node_height node_height lead_width lead_width
    set device [dict get $parts device]
    set spiral [dict get $parts spiral]
    set device_ports [dict get $parts device_ports]
    set spiral_ports [dict get $parts spiral_ports]
    lassign [dict get $parts device_bbox] bx0 by0 bx1 by1
    set od [dict get $sizes spiral_outer_um]
    set radius [expr {$od / 2.0}]

    # SPIRAL
    gintar::place $spiral 0 0

    # CENTRE TAP
    # The lead drops from the centre tap on TopMetal2 to Metal5 inside the
    # hole, where no marker lies
    lassign [lrange [dict get $spiral_ports ct] 1 end] cx0 cy0 cx1 cy1
    set half_lead [expr {$lead_width / 2.0}]
    if {$cy0 < 0} {
        set inner [expr {$cy1 - 2.0}]
        set pad [list $inner [expr {$inner + 8.0}]]
        set drop [list [expr {$inner + 2.5}] [expr {$inner + 7.5}]]
    } else {
        set inner [expr {$cy0 + 2.0}]
        set pad [list [expr {$inner - 8.0}] $inner]
        set drop [list [expr {$inner - 7.5}] [expr {$inner - 2.5}]]
    }
    set lead_top [expr {max([lindex $drop 0], [lindex $drop 1])}]

    # DEVICES
    # The lead is a straight run whose length gives the sizes' lead_nh, so M2
    # hangs that far below the centre tap; M1 and M3 sit below the winding,
    # lower than M2 at the least lead, so that the node lines pass over it.
    lassign [dict get $device_ports line] -> lx0 ly0 lx1 ly1
    set pitch [expr {$bx1 - $bx0 + $device_gap}]
    set length [gintar::lead_length [dict get $sizes lead_nh]]
    set top_mid [expr {$lead_top + 0.3 - $length + ($by1 - $ly0)}]
    set highest [expr {-$radius - $mid_drop}]
    if {$top_mid > $highest + 1e-6} {
        set least [gintar::lead_nh [expr {$lead_top + 0.3 + ($by1 - $ly0) - $highest}]]
        error [format "gintar::spst: lead_nh %s nH gives a lead of %.2f um, too short to reach M2 below the winding; the least is %.4f nH" \
            [dict get $sizes lead_nh] $length $least]
    }
    set top_side [expr {$highest - $side_drop}]
    set placed {}
    foreach index {1 2 3} centre [list [expr {-$pitch}] 0.0 $pitch] top [list $top_side $top_mid $top_side] {
        set ox [gintar::to_grid [expr {$centre - ($lx0 + $lx1) / 2.0}]]
        set oy [gintar::to_grid [expr {$top - $by1}]]
        gintar::place $device $ox $oy
        set ports [dict create]
        foreach port {line gate gnd bulk well} {
            dict set ports $port [lrange [gintar::placed [dict get $device_ports $port] $ox $oy] 1 end]
        }
        dict set ports centre [expr {$ox + ($lx0 + $lx1) / 2.0}]
        dict set ports bottom [expr {$oy + $by0}]
        lappend placed $ports
    }
    lassign $placed m1 m2 m3

    # NODE LINES
    # a and b leave the winding on TopMetal1 and rise to TopMetal2 lines that
    # reach over the drain buses of M1 and M3
    set band_bottom [lindex [dict get $m1 line] 1]
    set band_top [expr {$band_bottom + $node_height}]
    if {$band_top > -$radius - 2.0} {
        error "gintar::spst: the node lines would come within 2 um of the winding"
    }
    foreach port {a b} outer [list $m1 $m3] {
        lassign [lrange [dict get $spiral_ports $port] 1 end] sx0 sy0 sx1 sy1
        lassign [dict get $outer line] dx0 dy0 dx1 dy1
        gintar::metal 6 $sx0 $band_bottom $sx1 $sy1
        gintar::label_net $port m6 $sx0 $sy0 $sx1 [expr {$sy0 + 1.0}]
        gintar::top_via [expr {$sx0 + 0.5}] [expr {$band_bottom + 0.5}] [expr {$sx1 - 0.5}] [expr {$band_top - 0.5}]
        if {$port eq "a"} {
            dict set lines a [list $dx0 $sx1]
        } else {
            dict set lines b [list $sx0 $dx1]
        }
        # A narrow drain bus can't hold TopVia2, so the upper vias stand on a
        # Metal5 pad that rises to the node line's height
        gintar::stack 3 5 [expr {$dx0 + 0.3}] [expr {$dy0 + 0.15}] [expr {$dx1 - 0.3}] [expr {$dy1 - 0.15}]
        gintar::metal 5 [expr {$dx0 + 0.2}] [expr {$dy0 + 0.05}] [expr {$dx1 - 0.2}] [expr {$band_top - 0.05}]
        gintar::stack 5 7 [expr {$dx0 + 0.75}] [expr {$dy0 + 0.5}] [expr {$dx1 - 0.75}] [expr {$band_top - 0.5}]
    }

    # CENTRE TAP LEAD
    # It runs under the winding on Metal4 and Metal5 side by side to M2's
    # drain bus
    gintar::metal 7 $cx0 [lindex $pad 0] $cx1 [lindex $pad 1]
    gintar::label_net c m7 $cx0 [lindex $pad 0] $cx1 [expr {[lindex $pad 0] + 1.0}]
    gintar::stack 5 7 -$half_lead [lindex $drop 0] $half_lead [lindex $drop 1]
    lassign [dict get $m2 line] mx0 my0 mx1 my1
    gintar::rect via4 -$half_lead [expr {$my0 + 0.15}] $half_lead $lead_top
    gintar::rect via3 -$half_lead [expr {$my0 + 0.15}] $half_lead [expr {$my1 - 0.15}]
    return [gintar::draw_spst_feeds $parts $placed $lines $band_bottom $band_top $drop]
}

# Metal1 pad under one resistor head with contacts up to a metal level, on
# the side of the head away from the body; returns the contact box
proc gintar::head_contact {head high side} {
    lassign $head x0 y0 x1 y1
    if {$side eq "below"} {
        gintar::metal 1 [expr {$x0 - 0.2}] [expr {$y0 - 1.2}] [expr {$x1 + 0.2}] $y1
        set box [list $x0 [expr {$y0 - 1.0}] $x1 [expr {$y0 - 0.2}]]
    } else {
        gintar::metal 1 [expr {$x0 - 0.2}] $y0 [expr {$x1 + 0.2}] [expr {$y1 + 1.2}]
        set box [list $x0 [expr {$y1 + 0.2}] $x1 [expr {$y1 + 1.0}]]
    }
    if {$high > 1} {
        gintar::stack 1 $high {*}$box
    }
    return $box
}

proc gintar::resistor_heads {ports x y} {
    set heads [dict create]
    foreach port {a b} {
        dict set heads $port [lrange [gintar::placed [dict get $ports $port] $x $y] 1 end]
    }
    return $heads
}

proc gintar::draw_spst_feeds {parts placed lines band_bottom band_top drop} {
    lassign $placed m1 m2 m3

    # LINE BIAS DIVIDER IN THE HOLE
    # rdown and rbias lie inside the spiral's hole, off the marker and off
    # every buried layer, and meet the lead where it leaves TopMetal2
    set hole_bottom [expr {min([lindex $drop 0], [lindex $drop 1]) - 2.5}]
    if {[lindex $drop 0] > 0} {
        set hole_bottom [expr {-[dict get $parts hole] / 2.0}]
    }
    set head_y [expr {$hole_bottom + 8.0}]
    set divider {}
    foreach part {rdown rbias} edge {-12.0 12.0} {
        lassign [dict get $parts ${part}_bbox] rx0 ry0 rx1 ry1
        set ports [dict get $parts ${part}_ports]
        set head_bottom [lindex [dict get $ports a] 2]
        set ox [gintar::to_grid [expr {$edge < 0 ? $edge - $rx1 : $edge - $rx0}]]
        set oy [gintar::to_grid [expr {$head_y - $head_bottom}]]
        gintar::place [dict get $parts $part] $ox $oy
        lappend divider [gintar::resistor_heads $ports $ox $oy]
    }
    lassign $divider rdown rbias
    set c_heads [list [dict get $rdown b] [dict get $rbias a]]
    foreach head $c_heads {
        gintar::head_contact $head 3 below
    }
    set bar_bottom [expr {[lindex [dict get $rdown b] 1] - 1.2}]
    set bar_top [lindex [dict get $rdown b] 1]
    gintar::metal 3 [lindex [dict get $rdown b] 0] $bar_bottom [lindex [dict get $rbias a] 2] $bar_top
    gintar::rect via3 -4.5 [expr {$bar_bottom + 0.1}] 4.5 [expr {$bar_top - 0.1}]

    # vss and ctl_b leave the hole on Metal4, each beside the lead
    set turn [expr {$bar_bottom - 2.4}]
    lassign [dict get $m2 gnd] gx0 gy0 gx1 gy1
    set vss_x [expr {max(-9.0, [lindex [dict get $m2 gate] 2] + 1.5)}]
    set routes [dict create]
    foreach head [list [dict get $rdown a] [dict get $rbias b]] net {vss ctl_b} x [list $vss_x 8.0] {
        lassign [gintar::head_contact $head 4 below] hx0 hy0 hx1 hy1
        gintar::metal 4 $hx0 $turn $hx1 $hy1
        gintar::metal 4 [expr {min($hx0, $x)}] $turn [expr {max($hx1, $x + 1.0)}] [expr {$turn + 0.6}]
        dict set routes $net [list $x [expr {$x + 1.0}] [expr {$turn + 0.6}]]
    }
    lassign [dict get $routes vss] vx0 vx1 vtop
    gintar::metal 4 $vx0 [expr {$gy0 + 0.3}] $vx1 $vtop
    return [gintar::draw_spst_lower $parts $placed $lines $band_bottom $band_top $routes]
}

proc gintar::draw_spst_lower {parts placed lines band_bottom band_top routes} {
    namespace upvar ::gintar::spst_rules ground_gap ground_gap port_length port_length
    lassign $placed m1 m2 m3
    set gate_side [lindex [dict get $parts gatecap_ports top] 3]
    set pwell [dict get $parts rpwell_ports]
    set nwell [dict get $parts rnwell_ports]
    set gate_feed [dict get $parts rgate_ports]
    set pwell_length [expr {[lindex [dict get $pwell b] 4] - [lindex [dict get $pwell a] 2]}]
    set ground_top [lindex [dict get $m1 gnd] 3]
    lassign [dict get $routes ctl_b] bx0 bx1 btop
    set lowest 0.0
    set feeds {}

    foreach index {1 2 3} device $placed {
        set centre [dict get $device centre]
        lassign [dict get $device line] cx0 -> cx1
        lassign [dict get $device gate] gx0 gy0 gx1 gy1
        lassign [dict get $device gnd] sx0 sy0 sx1 sy1
        set bottom [dict get $device bottom]

        # SOURCE TO THE COPLANAR GROUND
        # Metal4 of the stack keeps clear of the gate lead, and on M2 of the
        # ctl_b route that passes over the source bus
        set start [expr {$gx1 + 1.0}]
        set boxes [list [list $start [expr {$sx1 - 0.3}]]]
        if {$index == 2} {
            set boxes [list [list $start [expr {$bx0 - 1.5}]] [list [expr {$bx1 + 1.5}] [expr {$sx1 - 0.3}]]]
        }
        foreach span $boxes {
            if {[lindex $span 1] - [lindex $span 0] >= 2.0} {
                gintar::stack 3 7 [lindex $span 0] [expr {$sy0 + 0.3}] [lindex $span 1] [expr {$sy1 - 0.3}]
            }
        }

        # WELL FEEDS
        # The p-well and isolation-well nets are labelled on their taps, so
        # that make pex finds them
        lassign [dict get $device bulk] px0 py0 px1 py1
        lassign [dict get $device well] nx0 ny0 nx1 ny1
        gintar::label_net pw$index m1 $px0 [expr {$py0 + 1.0}] $px1 [expr {$py0 + 1.5}]
        gintar::label_net nw$index m1 $nx0 [expr {$ny0 + 1.0}] $nx1 [expr {$ny0 + 1.5}]
        set strap [expr {$py0 + 6.4}]
        gintar::rect m2c $px0 $strap $px1 [expr {$strap + 0.6}]
        gintar::metal 2 [expr {$cx0 - 8.0}] $strap $px1 [expr {$strap + 0.6}]
        set well_strap [expr {$strap + 3.0}]
        gintar::rect m2c $nx0 $well_strap $nx1 [expr {$well_strap + 0.6}]
        gintar::metal 2 [expr {$cx0 - 12.0}] $well_strap $nx1 [expr {$well_strap + 0.6}]

        set feed_bottom [expr {min($strap - 1.5 - $pwell_length, $ground_top - 3.5)}]
        set heads {}
        foreach ports [list $pwell $nwell] x [list [expr {$cx0 - 8.0}] [expr {$cx0 - 12.0}]] part {rpwell rnwell} {
            set oy [gintar::to_grid [expr {$feed_bottom - [lindex [dict get $ports a] 2]}]]
            gintar::place [dict get $parts $part] $x $oy
            lappend heads [gintar::resistor_heads $ports $x $oy]
        }
        lassign $heads pwell_heads nwell_heads
        foreach heads [list $pwell_heads $nwell_heads] top [list $strap $well_strap] {
            lassign [gintar::head_contact [dict get $heads b] 2 above] hx0 hy0 hx1 hy1
            gintar::metal 2 $hx0 $hy0 $hx1 $top
        }
        lassign [dict get $pwell_heads a] hx0 hy0 hx1 hy1
        gintar::metal 1 [expr {$hx0 - 1.0}] [expr {$hy0 - 3.0}] [expr {$hx1 + 1.0}] $hy1
        gintar::stack 1 7 [expr {$hx0 - 0.9}] [expr {$hy0 - 2.9}] [expr {$hx1 + 0.9}] [expr {$hy0 - 0.2}]
        set vdd_drop [gintar::head_contact [dict get $nwell_heads a] 3 below]

        # GATE FEED AND BYPASS
        set cap_y [expr {$bottom - 4.0 - $gate_side}]
        set cap_x [expr {max($centre - $gate_side / 2.0, $gx1 + 3.0)}]
        gintar::place [dict get $parts gatecap] $cap_x $cap_y
        set middle [expr {$cap_y + $gate_side / 2.0}]
        gintar::metal 4 [expr {$gx0 - 0.6}] [expr {$middle - 1.5}] [expr {$gx1 + 0.6}] $gy1
        gintar::metal 5 [expr {$gx0 - 0.6}] [expr {$middle - 1.5}] [expr {$cap_x + 0.5}] [expr {$middle + 1.5}]
        gintar::rect via4 [expr {$gx0 - 0.6}] [expr {$middle - 1.5}] [expr {$gx1 + 0.6}] [expr {$middle + 1.5}]
        set right [expr {$cap_x + $gate_side}]
        gintar::metal 6 [expr {$right - 0.5}] [expr {$middle - 3.0}] [expr {$right + 4.0}] [expr {$middle + 3.0}]
        gintar::top_via [expr {$right + 0.8}] [expr {$middle - 2.6}] [expr {$right + 3.6}] [expr {$middle + 2.6}]

        set feed_x [expr {$cx0 - 3.0}]
        set top_head [lindex [dict get $gate_feed b] 4]
        set oy [gintar::to_grid [expr {$bottom - 2.5 - $top_head}]]
        gintar::place [dict get $parts rgate] $feed_x $oy
        set gate_heads [gintar::resistor_heads $gate_feed $feed_x $oy]
        lassign [gintar::head_contact [dict get $gate_heads b] 4 above] hx0 hy0 hx1 hy1
        gintar::metal 4 $hx0 $hy0 [expr {$gx1 + 0.6}] $hy1
        set ctl_drop [gintar::head_contact [dict get $gate_heads a] 2 below]

        set lowest [expr {min($lowest, $cap_y - 0.6)}]
        lappend feeds [list $ctl_drop $vdd_drop]
    }

    # CONTROL AND SUPPLY BUSES
    set ctl_bus [list [expr {$lowest - 6.0}] [expr {$lowest - 4.0}]]
    set vdd_bus [list [expr {$lowest - 10.0}] [expr {$lowest - 8.0}]]
    set bus_left [expr {[lindex [dict get $m1 line] 0] - 14.0}]
    set bus_right [expr {[lindex [dict get $m3 line] 0] + 2.0}]
    gintar::metal 2 $bus_left [lindex $ctl_bus 0] $bus_right [lindex $ctl_bus 1]
    gintar::metal 3 $bus_left [lindex $vdd_bus 0] $bus_right [lindex $vdd_bus 1]
    foreach feed $feeds {
        lassign $feed ctl_drop vdd_drop
        lassign $ctl_drop x0 y0 x1 y1
        gintar::metal 2 $x0 [lindex $ctl_bus 0] $x1 $y1
        lassign $vdd_drop x0 y0 x1 y1
        gintar::metal 3 $x0 [lindex $vdd_bus 0] $x1 $y1
    }

    # CTL_B BYPASS
    set ctlb_side [lindex [dict get $parts ctlbcap_ports top] 3]
    set plate_top [expr {[lindex $vdd_bus 0] - 6.0}]
    set plate_y [expr {$plate_top - $ctlb_side}]
    set plate_x [expr {$bx0 - 3.0 - $ctlb_side}]
    gintar::place [dict get $parts ctlbcap] $plate_x $plate_y
    set middle [expr {$plate_y + $ctlb_side / 2.0}]
    gintar::metal 5 [expr {$bx0 - 3.5}] [expr {$middle - 2.0}] [expr {$bx1 + 1.0}] [expr {$middle + 2.0}]
    gintar::rect via4 [expr {$bx0 - 0.4}] [expr {$middle - 1.6}] [expr {$bx1 + 0.4}] [expr {$middle + 1.6}]
    gintar::metal 6 [expr {$plate_x - 4.0}] [expr {$middle - 3.0}] [expr {$plate_x + 0.5}] [expr {$middle + 3.0}]
    gintar::top_via [expr {$plate_x - 3.6}] [expr {$middle - 2.6}] [expr {$plate_x - 0.8}] [expr {$middle + 2.6}]
    set ctlb_bottom [expr {$plate_y - 3.0}]
    gintar::metal 4 $bx0 $ctlb_bottom $bx1 $btop

    # DC BLOCKS AND PORTS
    set block_side [lindex [dict get $parts block_ports top] 3]
    set band_middle [expr {($band_bottom + $band_top) / 2.0}]
    set block_y [gintar::to_grid [expr {$band_middle - $block_side / 2.0}]]
    lassign [dict get $lines a] a_left a_right
    lassign [dict get $lines b] b_left b_right
    set in_x [gintar::to_grid [expr {$a_left - 16.0 - $block_side}]]
    set out_x [gintar::to_grid [expr {$b_right + 16.0}]]
    foreach x [list $in_x $out_x] {
        gintar::place [dict get $parts block] $x $block_y
    }
    set in_right [expr {$in_x + $block_side}]
    gintar::metal 5 [expr {$in_right + 0.5}] $band_bottom [expr {$in_right + 10.0}] $band_top
    gintar::stack 5 7 [expr {$in_right + 6.0}] [expr {$band_bottom + 0.3}] [expr {$in_right + 10.0}] [expr {$band_top - 0.3}]
    gintar::metal 7 [expr {$in_right + 6.0}] $band_bottom $a_right $band_top
    gintar::metal 5 [expr {$out_x - 10.0}] $band_bottom [expr {$out_x - 0.5}] $band_top
    gintar::stack 5 7 [expr {$out_x - 10.0}] [expr {$band_bottom + 0.3}] [expr {$out_x - 6.0}] [expr {$band_top - 0.3}]
    gintar::metal 7 $b_left $band_bottom [expr {$out_x - 6.0}] $band_top

    set left [expr {$in_x - 6.0 - $port_length}]
    set out_right [expr {$out_x + $block_side}]
    set right [expr {$out_right + 6.0 + $port_length}]
    gintar::metal 6 [expr {$in_x - 6.0}] $band_bottom [expr {$in_x + 0.5}] $band_top
    gintar::top_via [expr {$in_x - 5.5}] [expr {$band_bottom + 0.3}] [expr {$in_x - 1.5}] [expr {$band_top - 0.3}]
    gintar::metal 7 $left $band_bottom [expr {$in_x - 1.0}] $band_top
    gintar::metal 6 [expr {$out_right - 0.5}] $band_bottom [expr {$out_right + 6.0}] $band_top
    gintar::top_via [expr {$out_right + 1.5}] [expr {$band_bottom + 0.3}] [expr {$out_right + 5.5}] [expr {$band_top - 0.3}]
    gintar::metal 7 [expr {$out_right + 1.0}] $band_bottom $right $band_top

    # COPLANAR GROUND
    # Input and output grounds are apart up to the bridge at the bottom, so
    # that M1 and M3 never share a strap
    set block_bottom [expr {$block_y - 0.6 - $ground_gap}]
    set floor [expr {$ctlb_bottom - 8.0}]
    set split [expr {([dict get $m2 centre] + [dict get $m3 centre]) / 2.0}]
    set mid_top [lindex [dict get $m2 gnd] 3]
    lassign [dict get $m2 line] mx0 -> mx1
    set inner_left [expr {$in_right + 0.6 + $ground_gap}]
    set inner_right [expr {$out_x - 0.6 - $ground_gap}]
    set plane [list [list $left [expr {$floor + 10.0}] [expr {$split - 3.0}] $block_bottom] \
        [list [expr {$split + 3.0}] [expr {$floor + 10.0}] $right $block_bottom] \
        [list $left $floor $right [expr {$floor + 10.0}]] \
        [list $inner_left $block_bottom [expr {$split - 3.0}] $ground_top] \
        [list [expr {$split + 3.0}] $block_bottom $inner_right $ground_top]]
    if {$mid_top > $ground_top} {
        lappend plane [list [expr {$mx0 - 1.0}] $ground_top [expr {$mx1 + 1.0}] $mid_top]
    }
    foreach rect $plane {
        gintar::metal 7 {*}$rect
    }

    # A long lead puts M2 below the top of the ground, which then leaves a
    # window over M2's drain and the lead
    if {$mid_top < $ground_top} {
        set window [list [expr {$mx0 - 1.0}] [expr {$mid_top + 0.5}] [expr {$mx1 + 1.0}] $ground_top]
        gintar::set_box {*}$window
        erase m7
        lappend gintar::spst_rules::keepout $window
    }

    # Upper grounds above each port, joined to the lower one by TopMetal1
    # under the port line
    set upper_bottom [expr {$block_y + $block_side + 0.6 + $ground_gap}]
    set upper_top [expr {$upper_bottom + 20.0}]
    foreach x0 [list $left [expr {$out_right - $block_side / 2.0}]] \
            x1 [list [expr {$in_x + $block_side / 2.0}] $right] \
            bridge [list $left [expr {$right - 6.0}]] {
        gintar::metal 7 $x0 $upper_bottom $x1 $upper_top
        gintar::metal 6 $bridge [expr {$block_bottom - 4.0}] [expr {$bridge + 6.0}] [expr {$upper_bottom + 4.0}]
        gintar::top_via [expr {$bridge + 0.5}] [expr {$block_bottom - 3.5}] [expr {$bridge + 5.5}] [expr {$block_bottom - 0.5}]
        gintar::top_via [expr {$bridge + 0.5}] [expr {$upper_bottom + 0.5}] [expr {$bridge + 5.5}] [expr {$upper_bottom + 3.5}]
    }

    gintar::hole_ground $plane

    # PINS
    gintar::pin rf_in m7 $left $band_bottom [expr {$left + 2.0}] $band_top 1 inout signal
    gintar::pin rf_out m7 [expr {$right - 2.0}] $band_bottom $right $band_top 2 inout signal
    gintar::pin ctl m2 $bus_left [lindex $ctl_bus 0] [expr {$bus_left + 2.0}] [lindex $ctl_bus 1] 3 input signal
    gintar::pin ctl_b m4 $bx0 $ctlb_bottom $bx1 [expr {$ctlb_bottom + 1.0}] 4 input signal
    gintar::pin vdd m3 $bus_left [lindex $vdd_bus 0] [expr {$bus_left + 2.0}] [lindex $vdd_bus 1] 5 inout power
    gintar::pin vss m7 $left $floor [expr {$left + 10.0}] [expr {$floor + 10.0}] 6 inout ground
    return
}

# SCHEMATIC
# Written from the sizes alone; the layout's geometry is never read here
proc gintar::spst_schematic {name sizes} {
    set finger [dict get $sizes device_finger_um]
    set fingers [dict get $sizes device_fingers]
    set length [dict get $sizes device_length_um]
    set row [gintar::spst_spiral_row $sizes]
    lassign [lmap size {spiral_turns spiral_outer_um spiral_width_um spiral_space_um} {dict get $sizes $size}] \
        turns od width space
    set hole [expr {$od - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $space}]

    set body {}
    lappend body "* line"
    set block [gintar::cmim_side [dict get $sizes block_pf]]
    lappend body "XCin rf_in a cap_cmim w=[gintar::um $block] l=[gintar::um $block]"
    lappend body "XCout rf_out b cap_cmim w=[gintar::um $block] l=[gintar::um $block]"
    lappend body [format "XL1 a c b 0 inductor3 w=%s s=%s d=%s nr_r=%d lh=%.6gn k=%.6g rdc=%.6g cs=%.6gf cp=0 rsub=%.6g lead=%.6gn" \
        [gintar::um $width] [gintar::um $space] [gintar::um $hole] $turns [dict get $row half_nh] [dict get $row k] \
        [dict get $row rdc_half_ohm] [dict get $row cs_ff] [dict get $row rsub_ohm] [dict get $sizes lead_nh]]

    lappend body "* line bias divider"
    foreach {label a b size} {Rbias c ctl_b rbias_kohm Rdown c vss rdown_kohm} {
        set kohm [dict get $sizes $size]
        lappend body [gintar::spst_rhigh $label $a $b $kohm [gintar::divider_bends $kohm]]
    }
    set ctlb [gintar::cmim_side [dict get $sizes ctlb_bypass_pf]]
    lappend body "XCctlb vss ctl_b cap_cmim w=[gintar::um $ctlb] l=[gintar::um $ctlb]"

    set gate_cap [gintar::cmim_side [dict get $sizes gate_bypass_pf]]
    foreach index {1 2 3} drain {a c b} {
        lappend body "* device $index"
        lappend body "XM$index $drain g$index vss pw$index sg13_hv_nmos w=[gintar::um [expr {$finger * $fingers}]] l=[gintar::um $length] ng=$fingers"
        lappend body [gintar::spst_rhigh Rg$index g$index ctl [dict get $sizes gate_feed_kohm]]
        lappend body "XCg$index vss g$index cap_cmim w=[gintar::um $gate_cap] l=[gintar::um $gate_cap]"
        lappend body [gintar::spst_rhigh Rpw$index pw$index vss [dict get $sizes pwell_feed_kohm]]
        lappend body [gintar::spst_rhigh Rnw$index nw$index vdd [dict get $sizes nwell_feed_kohm]]
    }
    set title [format "%s: 3-stage hybrid SPST shunt switch, %d fingers of %.6g um per device, spiral of %d turns %.6g um across" \
        $name $fingers $finger $turns $od]
    return [gintar::write_subckt $name {rf_in rf_out ctl ctl_b vdd vss} $title $body]
}

# The divider's bodies fold an odd number of times, so that both heads lie
# at the bottom, next to the lead
proc gintar::divider_bends {kohm} {
    set bends [dict get [gintar::rbias_body [dict create kohm $kohm w 1.0 l "" bends ""]] bends]
    if {$bends < 2} {
        error "gintar::spst: a divider resistor of $kohm kohm is too short to fold"
    }
    return [expr {$bends % 2 ? $bends : $bends + 1}]
}

# The geometry table's row of the sizes' spiral, whose model values the
# schematic carries
proc gintar::spst_spiral_row {sizes} {
    lassign [lmap size {spiral_turns spiral_outer_um spiral_width_um spiral_space_um} {dict get $sizes $size}] \
        turns od width space
    set row [gintar::spiral_row $turns $od $width $space]
    if {[dict size $row] == 0} {
        error "gintar::spst: the spiral of $turns turns, $od um, $width um wide at $space um is not in the geometry table, so it has no model values"
    }
    return $row
}

# An rhigh resistor as gintar::rbias draws it for a value
proc gintar::spst_rhigh {label a b kohm {bends ""}} {
    set options [gintar::rbias_body [dict create kohm $kohm w 1.0 l "" bends $bends]]
    set line "X$label $a $b 0 rhigh w=[gintar::um [dict get $options w]] l=[format %.6gu [dict get $options mean]]"
    if {[dict get $options bends] > 0} {
        append line " b=[dict get $options bends]"
    }
    return $line
}
