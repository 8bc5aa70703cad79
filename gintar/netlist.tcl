# Schematic views are written from the option values alone, never from the
# drawn geometry, so that LVS compares two independent descriptions.
proc gintar::write_subckt {name ports title body} {
    variable netlist_dir
    file mkdir $netlist_dir
    set path [file join $netlist_dir $name.spice]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".subckt $name [join $ports]"
    foreach line $body {
        puts $channel $line
    }
    puts $channel ".ends $name"
    close $channel
    return $path
}

proc gintar::um {value} {
    return [format %.6gu $value]
}
