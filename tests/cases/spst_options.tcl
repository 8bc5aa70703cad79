# Options, refusals and schematic of gintar::spst, run inside Magic by
# tests/test_spst_package.py.
set command gintar::spst
source [file join $env(GINTAR_ROOT) tests cases option_cases.tcl]

# HELPERS
proc schematic {name} {
    set path [file join $gintar::netlist_dir $name.spice]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc device {name label} {
    set found [lsearch -all -inline -glob [schematic $name] "X$label *"]
    if {[llength $found] != 1} {
        error "$name has [llength $found] devices X$label"
    }
    return [lindex $found 0]
}

proc parameter {line key} {
    if {![regexp "(^| )$key=(\\S+)" $line -> -> value]} {
        error "no $key= in \"$line\""
    }
    return $value
}

proc expect {what got wanted} {
    if {$got ne $wanted} {
        error "$what is \"$got\", expected \"$wanted\""
    }
}

# REFUSALS
refused stages_four {-stages 4 "one centre tap" 3} -stages 4
refused stages_two {-stages 2} -stages 2
refused stages_word {-stages three} -stages three
refused unknown {unknown -nosuch device_fingers} -nosuch 1
refused negative {-block_pf positive} -block_pf -2
refused zero {-gate_bypass_pf positive} -gate_bypass_pf 0
refused word_value {-rbias_kohm positive} -rbias_kohm large
refused half_finger {device_fingers 44.5 whole} -device_fingers 44.5
refused half_turn {spiral_turns 2.5 whole} -spiral_turns 2.5
refused unpaired {pairs} -stages
refused twice {-block_pf twice} -block_pf 3 -block_pf 4
refused k_word {-k low} -k low
refused no_sizes {nokit.sizes} -sizes nokit.sizes
refused not_in_table {geometry table 251} -spiral_outer_um 251
refused_cell bad_name 9switch {9switch}
refused k_out_of_reach {k 0.9 reaches} -k 0.9
refused k_above_one {k 1.5} -k 1.5

# DRAWN VARIANTS
accepted default
accepted narrow -device_fingers 22
accepted divider -rbias_kohm 600 -rdown_kohm 480

# The user's call of the architecture
if {[catch {gintar::spst top -stages 3 -k 0.3} message]} {
    puts "not ok accepted.user_k: $message"
} else {
    puts "ok accepted.user_k"
}
accepted own_k -k [dict get [gintar::read_sizes designs/spst.sizes] spiral_k]

# SCHEMATIC
check schematic.ports {
    expect ports [lindex [schematic ok_default] 1] ".subckt ok_default rf_in rf_out ctl ctl_b vdd vss"
}
check schematic.devices {
    expect count [llength [lsearch -all -glob [schematic ok_default] X*]] 21
}
check schematic.line {
    expect spiral [lrange [device ok_default L1] 0 5] "XL1 a c b 0 inductor3"
    expect blocks [lrange [device ok_default Cin] 0 3] "XCin rf_in a cap_cmim"
    expect blocks [lrange [device ok_default Cout] 0 3] "XCout rf_out b cap_cmim"
    foreach index {1 2 3} drain {a c b} {
        expect "device $index" [lrange [device ok_default M$index] 0 5] "XM$index $drain g$index vss pw$index sg13_hv_nmos"
        expect "gate feed $index" [lrange [device ok_default Rg$index] 0 4] "XRg$index g$index ctl 0 rhigh"
        expect "gate bypass $index" [lrange [device ok_default Cg$index] 0 3] "XCg$index vss g$index cap_cmim"
    }
}
check schematic.divider {
    expect rbias [lrange [device ok_default Rbias] 0 4] "XRbias c ctl_b 0 rhigh"
    expect rdown [lrange [device ok_default Rdown] 0 4] "XRdown c vss 0 rhigh"
    expect bypass [lrange [device ok_default Cctlb] 0 3] "XCctlb vss ctl_b cap_cmim"
    if {[parameter [device ok_default Rbias] b] % 2 == 0} {
        error "rbias folds an even number of times"
    }
}
check schematic.sizes {
    set sizes [gintar::read_sizes designs/spst.sizes]
    set total [expr {[dict get $sizes device_finger_um] * [dict get $sizes device_fingers]}]
    expect width [parameter [device ok_default M1] w] [gintar::um $total]
    expect fingers [parameter [device ok_default M1] ng] [dict get $sizes device_fingers]
    expect narrow [parameter [device ok_narrow M2] ng] 22
    set row [gintar::spiral_row [dict get $sizes spiral_turns] [dict get $sizes spiral_outer_um] \
        [dict get $sizes spiral_width_um] [dict get $sizes spiral_space_um]]
    expect k [parameter [device ok_default L1] k] [format %.6g [dict get $row k]]
    expect lead [parameter [device ok_default L1] lead] [format %.6gn [dict get $sizes lead_nh]]
}
check schematic.user_k {
    set k [parameter [device top L1] k]
    if {abs($k - 0.3) > 0.02} {
        error "-k 0.3 drew a spiral of model k $k"
    }
    set sizes [gintar::read_sizes designs/spst.sizes]
    set half [string trimright [parameter [device top L1] lh] n]
    if {abs($half / [dict get $sizes spiral_half_nh] - 1) > 0.03} {
        error "-k 0.3 drew halves of $half nH against [dict get $sizes spiral_half_nh] nH in the sizes"
    }
}
check schematic.own_k {
    set sizes [gintar::read_sizes designs/spst.sizes]
    set hole [expr {[dict get $sizes spiral_outer_um] - 2 * [dict get $sizes spiral_turns] * [dict get $sizes spiral_width_um]
        - 2 * ([dict get $sizes spiral_turns] - 1) * [dict get $sizes spiral_space_um]}]
    expect "own k spiral" [lrange [device ok_own_k L1] 6 9] [lrange [device ok_default L1] 6 9]
}
check schematic.override {
    set default [parameter [device ok_default Rbias] l]
    set changed [parameter [device ok_divider Rbias] l]
    if {$changed eq $default} {
        error "-rbias_kohm 600 left rbias at l=$default"
    }
    set ohm [dict get [gintar::rbias_body [dict create kohm 600 w 1.0 l "" bends [parameter [device ok_divider Rbias] b]]] ohm]
    if {abs($ohm - 600e3) > 100.0} {
        error "rbias of the override is $ohm ohm by the kit's formula, not 600 kohm within the grid"
    }
}
