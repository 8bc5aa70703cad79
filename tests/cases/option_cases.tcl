# Case helpers of the option scripts, sourced after the script sets command
# to the proc under test. Each case prints "ok GROUP.NAME" or
# "not ok GROUP.NAME: reason".
lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar
set gintar::mag_dir [file join $env(GINTAR_WORK) mag]
set gintar::netlist_dir [file join $env(GINTAR_WORK) netlist]

# Magic lists a saved cell under the path it was saved to, so a cell is
# matched on the last part of its name.
proc nothing_left {name} {
    set left {}
    if {[file exists [file join $gintar::mag_dir $name.mag]]} {lappend left "a .mag"}
    if {[file exists [file join $gintar::netlist_dir $name.spice]]} {lappend left "a netlist"}
    foreach cell [cellname list allcells] {
        if {[file tail $cell] eq $name} {lappend left "a cell in Magic"}
    }
    return $left
}

# The call must fail with a message holding every word in expected, and
# must leave no view of the cell behind
proc refused_cell {case name expected args} {
    if {![catch {$::command $name {*}$args} message]} {
        puts "not ok refused.$case: $::command $name $args was accepted"
        return
    }
    foreach word $expected {
        if {[string first $word $message] < 0} {
            puts "not ok refused.$case: message \"$message\" does not name \"$word\""
            return
        }
    }
    set left [nothing_left $name]
    if {$left ne ""} {
        puts "not ok refused.$case: left [join $left {, }] behind"
        return
    }
    puts "ok refused.$case"
}

proc refused {case expected args} {
    refused_cell $case bad_$case $expected {*}$args
}

proc accepted {case args} {
    if {[catch {$::command ok_$case {*}$args} message]} {
        puts "not ok accepted.$case: $message"
    } elseif {![file exists [file join $gintar::mag_dir ok_$case.mag]]} {
        puts "not ok accepted.$case: no .mag was saved"
    } else {
        puts "ok accepted.$case"
    }
}

# Runs body at global level, and any error in it fails the case
proc check {case body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "not ok $case: $message"
    } else {
        puts "ok $case"
    }
}

proc expect_equal {what got want} {
    if {$got ne $want} {
        error "$what is \"$got\", expected \"$want\""
    }
}

proc expect_in {what text part} {
    if {[string first $part $text] < 0} {
        error "$what \"$text\" does not hold \"$part\""
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist_lines {name} {
    return [split [string trim [read_text [file join $gintar::netlist_dir $name.spice]]] \n]
}


# Labels section of a saved .mag, as {layer text class} per port label
proc mag_ports {name} {
    set lines [split [read_text [file join $gintar::mag_dir $name.mag]] \n]
    set ports {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[string match "rlabel *" $line] || [string match "flabel *" $line]} {
            set class ""
            if {[string match "port *" $next]} {
                set class [lindex $next 4]
            }
            lappend ports [list [lindex $line 1] [lindex $line end] $class]
        }
    }
    return $ports
}
