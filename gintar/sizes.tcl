# Size files hold one name and one value a line; '#' starts a comment line.
# sizing/sizes.py reads the same lines with the same patterns: a value is a
# decimal number or a word that starts with a letter.
proc gintar::read_sizes {path} {
    if {[catch {open $path r} channel]} {
        error "gintar::read_sizes: can't read \"$path\""
    }
    fconfigure $channel -encoding utf-8 -translation lf
    set text [read $channel]
    close $channel

    set sizes [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line " \t\r"]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)[ \t]+([A-Za-z0-9_.+-]+)$} $line -> name value]} {
            error "gintar::read_sizes: $path:$number: expected 'name value', got '$line'"
        }
        set decimal {^[-+]?(0|[1-9][0-9]*)?(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
        if {[regexp $decimal $value] && [regexp {[0-9]} $value]} {
            if {[catch {expr {double($value)}} converted] || ![string is double -strict $converted]
                || [string match -nocase *inf* $converted]} {
                error "gintar::read_sizes: $path:$number: $value is not a finite number"
            }
        } elseif {![regexp {^[A-Za-z][A-Za-z0-9_.+-]*$} $value]} {
            error "gintar::read_sizes: $path:$number: '$value' is neither a decimal number nor a word"
        }
        if {[dict exists $sizes $name]} {
            error "gintar::read_sizes: $path:$number: $name given twice"
        }
        dict set sizes $name $value
    }
    return $sizes
}
