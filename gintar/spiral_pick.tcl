namespace eval gintar::spiral_pick {
    variable half_tolerance 0.03    ;# relative, as HALF_TOLERANCE in sizing/drawable.py
    variable k_tolerance 0.02       ;# as K_TOLERANCE there
    variable order {rdc_half_ohm od_um turns width_um space_um}
}

# The geometry table row that gintar::spst draws for -k. Among the rows
# within tolerance of both the half inductance and k, the least rdc wins,
# then the least od, the fewest turns, the narrowest trace and the least
# space, which is the rule of at_coupling in sizing/drawable.py.
proc gintar::spiral_for_k {half_nh k} {
    namespace upvar ::gintar::spiral_pick half_tolerance half_tolerance k_tolerance k_tolerance
    gintar::spiral_pick_value half_nh $half_nh
    gintar::spiral_pick_value k $k
    if {$k >= 1} {
        error "gintar::spiral_for_k: k is $k, a coupling must lie between 0 and 1"
    }

    set near [gintar::spiral_near_half $half_nh]
    set found {}
    foreach row $near {
        if {abs([dict get $row k] - $k) <= $k_tolerance} {
            lappend found $row
        }
    }
    if {$found eq ""} {
        lassign [gintar::spiral_k_range $near] low high
        error [format "gintar::spiral_for_k: no drawable spiral reaches k = %s within %s at %s nH per half;\
            within %s of that inductance the geometry table reaches k %.3f (%s) to %.3f (%s)" \
            $k $k_tolerance $half_nh [gintar::spiral_pick_percent] [dict get $low k] \
            [gintar::spiral_label $low] [dict get $high k] [gintar::spiral_label $high]]
    }

    set best [lindex $found 0]
    foreach row [lrange $found 1 end] {
        if {[gintar::spiral_before $row $best]} {
            set best $row
        }
    }
    return $best
}

# Rows within tolerance of the half inductance; none is an error
proc gintar::spiral_near_half {half_nh} {
    namespace upvar ::gintar::spiral_pick half_tolerance half_tolerance
    set near {}
    foreach row [gintar::spiral_table] {
        foreach column {half_nh k} {
            set value [dict get $row $column]
            if {!($value > 0 && $value < 1e300)} {
                error "gintar::spiral_for_k: a row of $gintar::spiral_rules::table has $column $value"
            }
        }
        if {abs([dict get $row half_nh] - $half_nh) <= $half_tolerance * $half_nh} {
            lappend near $row
        }
    }
    if {$near eq ""} {
        error "gintar::spiral_for_k: no drawable spiral within [gintar::spiral_pick_percent] of $half_nh nH\
            per half in $gintar::spiral_rules::table"
    }
    return $near
}

# Rows of least and greatest k, ties broken by the order of spiral_for_k
proc gintar::spiral_k_range {rows} {
    set low [lindex $rows 0]
    set high $low
    foreach row [lrange $rows 1 end] {
        set k [dict get $row k]
        if {$k < [dict get $low k] || ($k == [dict get $low k] && [gintar::spiral_before $row $low])} {
            set low $row
        }
        if {$k > [dict get $high k] || ($k == [dict get $high k] && [gintar::spiral_before $row $high])} {
            set high $row
        }
    }
    return [list $low $high]
}

proc gintar::spiral_before {row other} {
    foreach column $gintar::spiral_pick::order {
        set a [dict get $row $column]
        set b [dict get $other $column]
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

proc gintar::spiral_pick_value {name value} {
    if {![regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value] || !($value > 0)} {
        error "gintar::spiral_for_k: $name is \"$value\", not a positive number"
    }
}

proc gintar::spiral_pick_percent {} {
    return [format "%g %%" [expr {100 * $gintar::spiral_pick::half_tolerance}]]
}

proc gintar::spiral_label {row} {
    return [format "%d turns, %g um, %g um wide, %g um space, %.4g nH" [dict get $row turns] \
        [dict get $row od_um] [dict get $row width_um] [dict get $row space_um] [dict get $row half_nh]]
}
