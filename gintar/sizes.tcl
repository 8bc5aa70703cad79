# Size files hold one name and one value a line; '#' starts a comment line.
# sizing/sizes.py reads the same format.
proc gintar::read_sizes {path} {
    if {[catch {open $path r} channel]} {
        error "gintar::read_sizes: can't read \"$path\""
    }
    set text [read $channel]
    close $channel

    set sizes [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $line 0]]} {
            error "gintar::read_sizes: $path:$number: expected 'name value', got '$line'"
        }
        lassign $line name value
        if {[dict exists $sizes $name]} {
            error "gintar::read_sizes: $path:$number: $name given twice"
        }
        dict set sizes $name $value
    }
    return $sizes
}
