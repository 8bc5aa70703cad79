# Options and schematic of gintar::cblock, run inside Magic by
# tests/test_rbias_cblock_package.py.
set command gintar::cblock
source [file join $env(GINTAR_ROOT) tests cases option_cases.tcl]

# HELPERS
proc devices {name} {
    return [lsearch -all -inline -glob [netlist_lines $name] X*]
}

proc port_entry {name port} {
    foreach entry [mag_ports $name] {
        if {[lindex $entry 1] eq $port} {
            return $entry
        }
    }
    error "$name.mag has no label $port"
}

# REFUSED
refused width_below {-w 1.135 1.14 75} -w 1.135
refused width_above {-w 75.005 1.14 75} -w 75.005
refused length_below {-l 1.135 1.14 75} -l 1.135
refused length_above {-l 75.005 1.14 75} -l 75.005
refused width_off_grid {-w 10.003 grid} -w 10.003
refused length_off_grid {-l 10.003 grid} -l 10.003
refused width_negative {-w -5} -w -5
refused width_text {-w abc} -w abc
refused width_nan {-w nan} -w nan
refused length_missing {-l {needs a value}} -w 10 -l
refused unknown_option {-c} -c 1
refused repeated {-w twice} -w 10 -l 10 -w 5
refused_cell cell_name_digit 1cap {1cap letter} -w 10

# The plate of 1.14 by 1.14 um is 1.2996 um2, just under MIM.f
refused area_below {MIM.f MIM.g 1.30 5625} -w 1.14 -l 1.14

# ACCEPTED
accepted area_edge -w 1.14 -l 1.145
accepted area_edge_turned -w 1.145 -l 1.14
accepted largest -w 75 -l 75
accepted defaults

# AREA MESSAGE
# The refusal should give the area that broke the rule, not a rounding of
# it that equals the limit
check area_message.value {
    if {![catch {gintar::cblock area_shown -w 1.14 -l 1.14} message]} {
        error "the 1.2996 um2 plate was accepted"
    }
    expect_in message $message 1.2996
}

# SCHEMATIC
# 1.5 fF/um2 * 1600 um2 + 0.04 fF/um * 160 um = 2406.4 fF
check schematic.cin {
    gintar::cblock cin -w 40 -l 40
    set lines [netlist_lines cin]
    expect_equal "device lines" [devices cin] [list "XC1 top bottom cap_cmim w=40u l=40u"]
    expect_equal ".subckt line" [lindex $lines 1] ".subckt cin top bottom"
    expect_in title [lindex $lines 0] "2406.4 fF"
}

# Unequal sides in both orders, 1.5 * 100 + 0.04 * 50 = 152 fF each
check schematic.wide {
    gintar::cblock wide -w 20 -l 5
    expect_equal "device lines" [devices wide] [list "XC1 top bottom cap_cmim w=20u l=5u"]
    expect_in title [lindex [netlist_lines wide] 0] "152 fF"
}

check schematic.tall {
    gintar::cblock tall -w 5 -l 20
    expect_equal "device lines" [devices tall] [list "XC1 top bottom cap_cmim w=5u l=20u"]
    expect_in title [lindex [netlist_lines tall] 0] "152 fF"
}

# 1.5 * 100 + 0.04 * 40 = 151.6 fF
check schematic.defaults {
    gintar::cblock plain
    expect_equal "device lines" [devices plain] [list "XC1 top bottom cap_cmim w=10u l=10u"]
    expect_in title [lindex [netlist_lines plain] 0] "151.6 fF"
}

# Sizes of five digits used to print as 75u
check schematic.five_digits {
    gintar::cblock five_digits -w 74.995 -l 1.145
    expect_equal "device lines" [devices five_digits] [list "XC1 top bottom cap_cmim w=74.995u l=1.145u"]
}

check schematic.missing_netlist {
    if {![catch {netlist_lines no_such_cell}]} {
        error "a netlist that was never written was read"
    }
}

# PORTS
check ports.plates {
    gintar::cblock labels -w 40 -l 40
    expect_equal "layer of top" [lindex [port_entry labels top] 0] metal6
    expect_equal "layer of bottom" [lindex [port_entry labels bottom] 0] metal5
}

check ports.missing_label {
    gintar::cblock labels_none -w 10
    if {![catch {port_entry labels_none middle}]} {
        error "a label that was never drawn was found"
    }
}

# Magic writes the inout class as bidirectional
check port_class.inout {
    gintar::cblock labels_class -w 10
    expect_equal "class of top" [lindex [port_entry labels_class top] 2] bidirectional
    expect_equal "class of bottom" [lindex [port_entry labels_class bottom] 2] bidirectional
}

# TOPMETAL1 WIDTH
# A widening of half a grid step used to round inward on both sides and
# leave TopMetal1 at 1.635 um on these plates (TM1.a is 1.64 um)
foreach side {1.14 1.145 1.165 1.205 1.335 1.375 1.415 1.455 1.545 1.585 1.625 1.64} {
    check top_metal.side_[string map {. _} $side] [string map [list SIDE $side] {
        set grow [gintar::cblock_widening SIDE]
        set width [expr {[gintar::to_grid [expr {SIDE + $grow}]] - [gintar::to_grid [expr {-$grow}]]}]
        if {$width < 1.64 - 1e-9} {
            error "TopMetal1 over a SIDE um plate is $width um wide"
        }
        if {$width > 1.645 + 1e-9 && SIDE < 1.64} {
            error "TopMetal1 over a SIDE um plate is $width um wide, more than one grid step over TM1.a"
        }
    }]
}
