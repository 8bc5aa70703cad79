namespace eval gintar::spiral_rules {
    variable step 0.01          ;# centre lines of every turn on the 5 nm grid
    variable stub 2.0           ;# port metal outside the inductor marker
    variable pin_inside 1.0     ;# port label reaches this far into the marker
    variable clearance 0.1      ;# added to every computed spacing
    variable min_hole 20.0      ;# inner diameter left for the centre tap lead
    variable table [file join [file dirname [info script]] spiral_table.tsv]
    variable option_spec {
        {turns integer 3 {2 5}}
        {od real 160 {20 400}}
        {width real 8 {2.01 20}}
        {space real 2 {2 60}}
        {tap choice center {center}}
    }
}

proc gintar::spiral {name args} {
    set options [gintar::parse_options gintar::spiral $gintar::spiral_rules::option_spec $args]
    gintar::check_name gintar::spiral $name
    set geometry [gintar::spiral_geometry $options]

    gintar::new_cell $name
    gintar::draw_spiral $geometry
    gintar::save_cell $name
    gintar::spiral_schematic $name $geometry
    return $name
}

# Half side of an octagon from its half width across the flats. Outer edges
# round down and inner edges up, so that no diagonal gap between turns is
# ever less than the space asked for.
proc gintar::octagon_side {half_flat rounding} {
    set steps [expr {$half_flat * (sqrt(2.0) - 1.0) / $gintar::grid}]
    return [expr {[tcl::mathfunc::$rounding [expr {$steps + ($rounding eq "ceil" ? -1e-6 : 1e-6)}]] * $gintar::grid}]
}

# Centre lines, cuts and crossovers of the winding, in um from its centre.
# Ring 0 is the outer turn. The crossover between rings i and i+1 lies on
# the top for even i and on the bottom for odd i, so the winding midpoint
# is on the top of the inner ring for an odd number of turns.
proc gintar::spiral_geometry {options} {
    namespace upvar ::gintar::spiral_rules step step
    set turns [dict get $options turns]
    set od [dict get $options od]
    set w [dict get $options width]
    set s [dict get $options space]
    foreach option {od width space} {
        set value [dict get $options $option]
        set steps [expr {$value / $step}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "gintar::spiral: -$option is $value, not a multiple of $step um, which keeps every centre line on the 5 nm grid"
        }
    }
    lassign [gintar::spiral_attempt $turns $od $w $s] fits result
    if {$fits} {
        return $result
    }

    # Every need grows slower than the turns do as -od rises, so the least
    # outer diameter that draws is found by bisection on the 0.01 um steps
    set largest [lindex [lsearch -index 0 -inline $gintar::spiral_rules::option_spec od] 3 1]
    if {![lindex [gintar::spiral_attempt $turns $largest $w $s] 0]} {
        error "gintar::spiral: $result; no -od up to $largest um can be drawn with -turns $turns -width $w -space $s"
    }
    set low [expr {round($od / $step)}]
    set high [expr {round($largest / $step)}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [gintar::spiral_attempt $turns [expr {$middle * $step}] $w $s] 0]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    error "gintar::spiral: $result; with -turns $turns -width $w -space $s the allowed -od is [format %.6g [expr {$high * $step}]] to $largest um"
}

# {1 geometry} when the winding can be drawn, {0 reason} when it can't
proc gintar::spiral_attempt {turns od w s} {
    namespace upvar ::gintar::spiral_rules clearance clearance min_hole min_hole
    set pitch [expr {$w + $s}]
    set hole [expr {$od - 2.0 * $turns * $w - 2.0 * ($turns - 1) * $s}]

    # CROSSOVER EXTENT
    # The jumper's diagonal runs 45 degrees over one pitch. The rings that
    # meet the other jumper end where they clear this diagonal by the turn
    # space, so that the kit's deck measures that space and no less.
    set half_pitch [expr {$pitch / 2.0}]
    set miter [gintar::to_grid [expr {$w * (sqrt(2.0) - 1.0) / 2.0}]]
    set jumper [expr {$half_pitch + $miter}]
    set free [expr {sqrt(2.0) * ($s + $clearance) + $w - $half_pitch + $miter}]
    set free [expr {max(0.0, ceil($free / $gintar::grid - 1e-6) * $gintar::grid)}]
    set via [expr {max(2.0, min($w, 6.0))}]
    set reach [expr {max($free, $jumper) + $via}]
    set gap [expr {$s / 2.0}]
    set gap [gintar::to_grid $gap]
    set port_reach [expr {$gap + $w}]

    set rings {}
    for {set index 0} {$index < $turns} {incr index} {
        set centre [expr {$od / 2.0 - $w / 2.0 - $index * $pitch}]
        set inner [expr {$centre - $w / 2.0}]
        set outer [expr {$centre + $w / 2.0}]
        set inner_side [gintar::octagon_side $inner ceil]
        set outer_side [gintar::octagon_side $outer floor]

        # cuts: {top_left top_right bottom_left bottom_right}, -1 for closed
        set cuts [list -1 -1 -1 -1]
        if {$index == 0} {
            lset cuts 2 $gap
            lset cuts 3 $gap
        }
        foreach {neighbour role} [list [expr {$index - 1}] inner [expr {$index + 1}] outer] {
            if {$neighbour < 0 || $neighbour >= $turns} {
                continue
            }
            set first [expr {min($index, $neighbour)}]
            set side [expr {$first % 2 == 0 ? "top" : "bottom"}]
            set base [expr {$side eq "top" ? 0 : 2}]
            # the outer ring's left half joins the jumper, its right half meets the via
            lset cuts $base [expr {$role eq "outer" ? $jumper : $free}]
            lset cuts [expr {$base + 1}] [expr {$role eq "outer" ? $free : $jumper}]
        }
        set widest [tcl::mathfunc::max {*}$cuts]
        if {$index == 0} {
            set widest [expr {max($widest, $port_reach)}]
        }
        if {$index > 0 || $turns > 1} {
            set widest [expr {max($widest, $reach)}]
        }
        if {$widest + $clearance > $inner_side + 1e-9} {
            return [list 0 "turn [expr {$index + 1}] of $turns has a straight side of [format %.6g [expr {2.0 * $inner_side}]] um inside, too short for the crossovers and ports that need [format %.6g [expr {2.0 * ($widest + $clearance)}]] um"]
        }
        lappend rings [dict create centre $centre inner $inner outer $outer inner_side $inner_side outer_side $outer_side cuts $cuts]
    }
    if {$hole < $min_hole} {
        return [list 0 "the inner diameter is [format %.6g $hole] um, at least $min_hole um is needed for the centre tap lead"]
    }

    return [list 1 [dict create turns $turns od $od width $w space $s pitch $pitch hole $hole rings $rings \
        half_pitch $half_pitch miter $miter jumper $jumper free $free via $via reach $reach gap $gap]]
}

# Outline of one ring between its cuts. A closed side joins both halves.
proc gintar::ring_outline {ring sign top_cut bottom_cut} {
    set ro [dict get $ring outer]
    set ri [dict get $ring inner]
    set ho [dict get $ring outer_side]
    set hi [dict get $ring inner_side]
    set points [list [expr {$sign * $bottom_cut}] [expr {-$ro}] \
        [expr {$sign * $ho}] [expr {-$ro}] [expr {$sign * $ro}] [expr {-$ho}] \
        [expr {$sign * $ro}] $ho [expr {$sign * $ho}] $ro [expr {$sign * $top_cut}] $ro \
        [expr {$sign * $top_cut}] $ri [expr {$sign * $hi}] $ri [expr {$sign * $ri}] $hi \
        [expr {$sign * $ri}] [expr {-$hi}] [expr {$sign * $hi}] [expr {-$ri}] [expr {$sign * $bottom_cut}] [expr {-$ri}]]
    return $points
}

proc gintar::closed_outline {ring closed_top cut_left cut_right} {
    # C-shaped ring, open on the side opposite the closed one
    set ro [dict get $ring outer]
    set ri [dict get $ring inner]
    set ho [dict get $ring outer_side]
    set hi [dict get $ring inner_side]
    set flip [expr {$closed_top ? 1 : -1}]
    set outer_path [list \
        [expr {-$cut_left}] [expr {-$flip * $ro}] [expr {-$ho}] [expr {-$flip * $ro}] \
        [expr {-$ro}] [expr {-$flip * $ho}] [expr {-$ro}] [expr {$flip * $ho}] \
        [expr {-$ho}] [expr {$flip * $ro}] $ho [expr {$flip * $ro}] \
        $ro [expr {$flip * $ho}] $ro [expr {-$flip * $ho}] \
        $ho [expr {-$flip * $ro}] $cut_right [expr {-$flip * $ro}]]
    set inner_path [list \
        $cut_right [expr {-$flip * $ri}] $hi [expr {-$flip * $ri}] \
        $ri [expr {-$flip * $hi}] $ri [expr {$flip * $hi}] \
        $hi [expr {$flip * $ri}] [expr {-$hi}] [expr {$flip * $ri}] \
        [expr {-$ri}] [expr {$flip * $hi}] [expr {-$ri}] [expr {-$flip * $hi}] \
        [expr {-$hi}] [expr {-$flip * $ri}] [expr {-$cut_left}] [expr {-$flip * $ri}]]
    return [concat $outer_path $inner_path]
}

proc gintar::paint_polygon {layer points} {
    set coords {}
    foreach value $points {
        lappend coords [format %.3fum [gintar::to_grid $value]]
    }
    polygon $layer {*}$coords
}

proc gintar::draw_spiral {geometry} {
    set turns [dict get $geometry turns]
    set w [dict get $geometry width]
    set rings [dict get $geometry rings]
    set half_pitch [dict get $geometry half_pitch]
    set miter [dict get $geometry miter]
    set jumper [dict get $geometry jumper]
    set reach [dict get $geometry reach]
    set via [dict get $geometry via]
    set gap [dict get $geometry gap]
    set stub $gintar::spiral_rules::stub
    set pin_inside $gintar::spiral_rules::pin_inside

    # TURNS
    for {set index 0} {$index < $turns} {incr index} {
        set ring [lindex $rings $index]
        lassign [dict get $ring cuts] top_left top_right bottom_left bottom_right
        if {$top_left < 0} {
            gintar::paint_polygon m7 [gintar::closed_outline $ring 1 $bottom_left $bottom_right]
        } elseif {$bottom_left < 0} {
            gintar::paint_polygon m7 [gintar::closed_outline $ring 0 $top_left $top_right]
        } else {
            gintar::paint_polygon m7 [gintar::ring_outline $ring -1 $top_left $bottom_left]
            gintar::paint_polygon m7 [gintar::ring_outline $ring 1 $top_right $bottom_right]
        }
    }

    # CROSSOVERS
    # TopMetal2 carries the outer ring's left half to the inner ring's right
    # half; TopMetal1 carries the inner ring's left half to the outer ring's
    # right half, with TopVia2 under each ring end.
    for {set index 0} {$index < $turns - 1} {incr index} {
        set flip [expr {$index % 2 == 0 ? 1 : -1}]
        set ra [dict get [lindex $rings $index] centre]
        set rb [dict get [lindex $rings [expr {$index + 1}]] centre]
        set h [expr {$w / 2.0}]
        set c $half_pitch
        set e $miter
        set top [list [expr {-$jumper}] [expr {$ra - $h}] [expr {-$jumper}] [expr {$ra + $h}] \
            [expr {-$c + $e}] [expr {$ra + $h}] $jumper [expr {$rb + $h}] $jumper [expr {$rb - $h}] \
            [expr {$c - $e}] [expr {$rb - $h}]]
        set bottom [list [expr {-$reach}] [expr {$rb + $h}] [expr {-$reach}] [expr {$rb - $h}] \
            [expr {-$c + $e}] [expr {$rb - $h}] [expr {$c + $e}] [expr {$ra - $h}]  \
            $reach [expr {$ra - $h}] $reach [expr {$ra + $h}] \
            [expr {$c - $e}] [expr {$ra + $h}] [expr {-$c - $e}] [expr {$rb + $h}]]
        gintar::paint_polygon m7 [gintar::flip_y $top $flip]
        gintar::paint_polygon m6 [gintar::flip_y $bottom $flip]
        set start [expr {$reach - $via}]
        gintar::flipped_rect via6 [expr {-$reach}] [expr {$rb - $h}] [expr {-$start}] [expr {$rb + $h}] $flip
        gintar::flipped_rect via6 $start [expr {$ra - $h}] $reach [expr {$ra + $h}] $flip
    }

    # PORTS
    # a and b leave the outer ring on TopMetal1 through the bottom of the
    # marker, as the kit's LVS deck asks for the ends of an inductor3
    set outer_ring [lindex $rings 0]
    set ro [dict get $outer_ring outer]
    set ri [dict get $outer_ring inner]
    foreach {port sign index} {a -1 1 b 1 2} {
        set x0 [expr {$sign < 0 ? -$gap - $w : $gap}]
        set x1 [expr {$x0 + $w}]
        gintar::rect via6 $x0 [expr {-$ro}] $x1 [expr {-$ri}]
        gintar::rect m6 $x0 [expr {-$ro - $stub}] $x1 [expr {-$ro}]
        gintar::pin $port m6 $x0 [expr {-$ro - $stub}] $x1 [expr {-$ro + $pin_inside}] $index inout signal
    }
    set inner_ring [lindex $rings end]
    set flip [expr {$turns % 2 == 1 ? 1 : -1}]
    set rin [dict get $inner_ring inner]
    gintar::flipped_rect m7 [expr {-$w / 2.0}] [expr {$rin - $stub}] [expr {$w / 2.0}] $rin $flip
    gintar::flipped_rect_pin ct m7 [expr {-$w / 2.0}] [expr {$rin - $stub}] [expr {$w / 2.0}] [expr {$rin + $pin_inside}] $flip 3

    # MARKER
    # The inductor marker covers the winding alone, so that the ports cross
    # its outer edge and the centre tap its inner edge
    set outer_side [dict get $outer_ring outer_side]
    set hole_side [dict get $inner_ring inner_side]
    foreach sign {-1 1} {
        set points [list 0 [expr {-$ro}] [expr {$sign * $outer_side}] [expr {-$ro}] \
            [expr {$sign * $ro}] [expr {-$outer_side}] [expr {$sign * $ro}] $outer_side \
            [expr {$sign * $outer_side}] $ro 0 $ro 0 $rin [expr {$sign * $hole_side}] $rin \
            [expr {$sign * $rin}] $hole_side [expr {$sign * $rin}] [expr {-$hole_side}] \
            [expr {$sign * $hole_side}] [expr {-$rin}] 0 [expr {-$rin}]]
        gintar::paint_polygon inductor $points
    }

    # FILL BLOCK
    # The kit's fill keeps off the marker, and would otherwise fill the hole,
    # where its loops would cost Q
    gintar::paint_polygon fillblock [gintar::octagon_points $rin $hole_side]
}

# Corners of an octagon of half width across the flats and half side, counterclockwise
proc gintar::octagon_points {flat side} {
    return [list $side [expr {-$flat}] $flat [expr {-$side}] $flat $side $side $flat \
        [expr {-$side}] $flat [expr {-$flat}] $side [expr {-$flat}] [expr {-$side}] [expr {-$side}] [expr {-$flat}]]
}

proc gintar::flip_y {points flip} {
    set result {}
    foreach {x y} $points {
        lappend result $x [expr {$flip * $y}]
    }
    return $result
}

proc gintar::flipped_rect {layer x0 y0 x1 y1 flip} {
    set ya [expr {$flip * $y0}]
    set yb [expr {$flip * $y1}]
    gintar::rect $layer $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}]
}

proc gintar::flipped_rect_pin {name layer x0 y0 x1 y1 flip index} {
    set ya [expr {$flip * $y0}]
    set yb [expr {$flip * $y1}]
    gintar::pin $name $layer $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}] $index inout signal
}

# Rows of the generated geometry table, each a dict keyed by its header
proc gintar::spiral_table {} {
    variable spiral_rows
    if {[info exists spiral_rows]} {
        return $spiral_rows
    }
    set path $gintar::spiral_rules::table
    if {[catch {open $path r} channel]} {
        error "gintar::spiral_table: can't read \"$path\""
    }
    set text [read $channel]
    close $channel
    set header {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line "\t"]
        if {$header eq ""} {
            set header $fields
            foreach column {turns od_um width_um space_um half_nh k rdc_half_ohm cs_ff rsub_ohm} {
                if {[lsearch -exact $header $column] < 0} {
                    error "gintar::spiral_table: $path has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "gintar::spiral_table: $path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach column $header value $fields {
            if {![string is double -strict $value]} {
                error "gintar::spiral_table: $path:$number: $column is \"$value\", not a number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "gintar::spiral_table: $path holds no geometry"
    }
    set spiral_rows $rows
    return $rows
}

# The table's row of one geometry, or an empty dict when it is not in the table
proc gintar::spiral_row {turns od width space} {
    foreach row [gintar::spiral_table] {
        if {[dict get $row turns] == $turns && abs([dict get $row od_um] - $od) < 1e-6
            && abs([dict get $row width_um] - $width) < 1e-6 && abs([dict get $row space_um] - $space) < 1e-6} {
            return $row
        }
    }
    return [dict create]
}

proc gintar::spiral_schematic {name geometry} {
    set w [dict get $geometry width]
    set s [dict get $geometry space]
    set d [dict get $geometry hole]
    set od [dict get $geometry od]
    set turns [dict get $geometry turns]
    set title [format "%s: symmetric spiral inductor3, %d turns, %.6g um across, %.6g um wide, %.6g um space" \
        $name $turns $od $w $s]
    set device "XL1 a ct b 0 inductor3 w=[gintar::um $w] s=[gintar::um $s] d=[gintar::um $d] nr_r=$turns"

    # Model values of a geometry in the table; make pex replaces them by those
    # of the drawn segments and of Magic's extraction
    set row [gintar::spiral_row $turns $od $w $s]
    if {[dict size $row] > 0} {
        append device [format " lh=%.6gn k=%.6g rdc=%.6g cs=%.6gf cp=0 rsub=%.6g lead=0" \
            [dict get $row half_nh] [dict get $row k] [dict get $row rdc_half_ohm] [dict get $row cs_ff] \
            [dict get $row rsub_ohm]]
        append title ", model values from the geometry table"
    } else {
        append title ", not in the geometry table, so the model values come from make pex only"
    }
    return [gintar::write_subckt $name {a b ct} $title [list $device]]
}
