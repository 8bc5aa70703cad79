namespace eval gintar {
    variable mag_dir build/mag
    variable netlist_dir build/netlist
    variable gds_dir build/gds
    variable lef_dir build/lef
    variable grid 0.005
}

# Each spec entry is {name kind default limits}. Kind is real (um, on the
# kit grid), integer or choice; limits is {min max} or the allowed words.
proc gintar::parse_options {command spec arguments} {
    set values [dict create]
    set names {}
    foreach entry $spec {
        lassign $entry name kind default limits
        dict set values $name $default
        lappend names $name
    }

    set given {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set option [lindex $arguments $index]
        if {[string index $option 0] ne "-" || [lsearch -exact $names [string range $option 1 end]] < 0} {
            error "$command: unknown option \"$option\", expected one of -[join $names {, -}]"
        }
        set name [string range $option 1 end]
        if {$index + 1 >= $count} {
            error "$command: option -$name needs a value"
        }
        if {[lsearch -exact $given $name] >= 0} {
            error "$command: option -$name is given twice"
        }
        lappend given $name
        incr index
        dict set values $name [lindex $arguments $index]
    }

    # An option whose default is empty stays empty until it is given
    foreach entry $spec {
        lassign $entry name kind default limits
        set value [dict get $values $name]
        if {$default eq "" && [lsearch -exact $given $name] < 0} {
            continue
        }
        dict set values $name [gintar::check_value $command $name $kind $limits $value]
    }
    return $values
}

proc gintar::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name \"$name\" must start with a letter and hold only letters, digits and _"
    }
}

proc gintar::check_value {command name kind limits value} {
    switch -- $kind {
        choice {
            if {[lsearch -exact $limits $value] < 0} {
                error "$command: -$name is \"$value\", allowed: [join $limits {, }]"
            }
            return $value
        }
        integer {
            if {![regexp {^[+]?[0-9]+$} $value]} {
                error "$command: -$name is \"$value\", not a whole number (allowed [lindex $limits 0] to [lindex $limits 1])"
            }
            set value [scan $value %d]
        }
        value {
            if {![regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value] || $value <= 0} {
                error "$command: -$name is \"$value\", not a positive number"
            }
        }
        real {
            if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                error "$command: -$name is \"$value\", not a number (allowed [lindex $limits 0] to [lindex $limits 1] um)"
            }
            set steps [expr {$value / $gintar::grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$command: -$name is $value, not on the $gintar::grid um grid"
            }
        }
        default {
            error "$command: option -$name has unknown kind $kind"
        }
    }
    lassign $limits low high
    if {$value < $low || $value > $high} {
        error "$command: -$name is $value, outside the allowed range $low to $high"
    }
    return $value
}
