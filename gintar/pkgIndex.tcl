package ifneeded gintar 0.1 [list apply {{dir} {
    foreach part {options geometry netlist sizes shunt rbias cblock spiral spiral_pick spst lshift} {
        source [file join $dir $part.tcl]
    }
    package provide gintar 0.1
}} $dir]
