# Options and schematic of gintar::rbias, run inside Magic by
# tests/test_rbias_cblock_package.py.
set command gintar::rbias
source [file join $env(GINTAR_ROOT) tests cases option_cases.tcl]

# HELPERS
proc title {name} {
    return [lindex [netlist_lines $name] 0]
}

# The one device line, with its terminals and model checked. The body
# terminal is left to the user_line case.
proc device {name} {
    set devices [lsearch -all -inline -glob [netlist_lines $name] X*]
    if {[llength $devices] != 1} {
        error "$name holds [llength $devices] device lines, expected 1"
    }
    set line [lindex $devices 0]
    expect_equal "instance and ports of $name" [lrange $line 0 2] {XR1 a b}
    expect_equal "model of $name" [lindex $line 4] rhigh
    return $line
}

# Value of key=value on a device line, empty when the key is absent
proc field {line key} {
    foreach word $line {
        if {[string match $key=* $word]} {
            return [string range $word [string length $key=] end]
        }
    }
    return ""
}


proc port_entry {name port} {
    foreach entry [mag_ports $name] {
        if {[lindex $entry 1] eq $port} {
            return $entry
        }
    }
    error "$name.mag has no label $port"
}

# Resistance in ohm of bends + 1 segments of mean length l, as the kit's
# rhigh subcircuit counts it at res_typ and 27 C
proc formula_ohm {w l bends} {
    set corner [expr {2.0 / 1.85 * ($w - 0.04) + 0.18}]
    return [expr {1360.0 * (($bends + 1) * $l + $corner * $bends) / ($w - 0.08) + 2.0 * 80.0 / $w}]
}

# REFUSED
# At -w 1 the range is R(1, 0.5, 0) = 899.13 ohm up to the 2000 kohm cap,
# because R(1, 40, 40) is 2496.5 kohm. At -w 2 the formula's 1226.88 kohm
# is below the cap and sets the top instead.
refused kohm_below {-kohm 0.899 0.8991 2000} -kohm 0.899
refused kohm_above {-kohm 2000.001 0.8991 2000} -kohm 2000.001
refused kohm_below_wide {-kohm 0.434 0.4342 1227} -w 2 -kohm 0.434
refused kohm_above_wide {-kohm 1226.9 0.4342 1227} -w 2 -kohm 1226.9
refused kohm_above_bends {-kohm 2000.001 2000} -kohm 2000.001 -bends 40

# With -bends 2 at -w 1 the body needs segments of at least 1 um, which
# gives R(1, 1 + 2.8 / 3, 2) = 12.334 kohm, and R(1, 200, 2) = 890.72 kohm.
refused kohm_below_bends {-kohm 12.33 12.33 890.7} -kohm 12.33 -bends 2
refused kohm_above_bends_formula {-kohm 890.8 12.33 890.7} -kohm 890.8 -bends 2

refused kohm_zero {-kohm positive} -kohm 0
refused kohm_negative {-kohm positive} -kohm -5
refused kohm_text {-kohm abc} -kohm abc
refused kohm_nan {-kohm nan} -kohm nan
refused kohm_missing {-kohm {needs a value}} -w 1 -kohm
refused width_below {-w 0.495 0.5 10} -kohm 14 -w 0.495
refused width_above {-w 10.005 0.5 10} -l 5 -w 10.005
refused width_off_grid {-w 1.003 grid} -l 5 -w 1.003
refused width_text {-w abc} -l 5 -w abc
refused length_below {-l 0.495 0.5 200} -l 0.495
refused length_above {-l 200.005 0.5 200} -l 200.005
refused length_off_grid {-l 5.003 grid} -l 5.003
refused bends_one {{-bends 1} because 0.18} -l 5 -bends 1
refused bends_above {-bends 41 0 40} -l 5 -bends 41
refused bends_fraction {-bends 2.5 {whole number}} -l 5 -bends 2.5
refused bends_negative {-bends -2 {whole number}} -l 5 -bends -2
refused segment_short {0.995 {too short}} -l 0.995 -bends 2
refused kohm_and_length {-kohm -l} -kohm 14 -l 5
refused neither {-kohm -l} -w 2
refused unknown_option {-width} -kohm 14 -width 2
refused repeated {-kohm twice} -kohm 14 -kohm 15
refused_cell cell_name_digit 1rb {1rb letter} -kohm 14

# ACCEPTED
accepted kohm_lower_edge -kohm [expr {[formula_ohm 1.0 0.5 0] / 1000.0}]
accepted kohm_cap -kohm 2000
accepted kohm_upper_edge_wide -w 2 -kohm 1226.88
accepted kohm_bends_low -kohm 12.34 -bends 2
accepted kohm_bends_high -kohm 890.7 -bends 2
accepted width_limits_low -w 0.5 -l 0.5
accepted width_limits_high -w 10 -l 200
accepted bends_limit -w 0.5 -l 200 -bends 40
accepted segment_limit -l 1 -bends 2
accepted bends_zero -l 5 -bends 0

# USER LINE
check user_line.kohm_14 {
    gintar::rbias rb -kohm 14
    expect_equal "device line" [lsearch -all -inline -glob [netlist_lines rb] X*] [list "XR1 a b 0 rhigh w=1u l=9.36u"]
}

# SCHEMATIC
# Hand values from the formula. At 14 kohm and -w 1 the body is
# (14000 - 160) / 1360 * 0.92 = 9.3624 um, 9.36 um on the grid.
check schematic.kohm_14 {
    gintar::rbias sch14 -kohm 14
    set line [device sch14]
    expect_equal w= [field $line w] 1u
    expect_equal l= [field $line l] 9.36u
    expect_equal b= [field $line b] ""
    expect_in title [title sch14] "13996.5 ohm"
    expect_equal ".subckt line" [lindex [netlist_lines sch14] 1] ".subckt sch14 a b"
}

# Mean segment of 39.9997 um unfolded against 40.0065 um, which folds
# straight to 2 bends
check schematic.fold_edge_below {
    gintar::rbias fold_below -kohm 59.29
    set line [device fold_below]
    expect_equal l= [field $line l] 40u
    expect_equal b= [field $line b] ""
}

check schematic.fold_edge_above {
    gintar::rbias fold_above -kohm 59.3
    set line [device fold_above]
    expect_equal b= [field $line b] 2
    expect_equal l= [field $line l] 12.5233u
}

# R(1, 40, 6) = 424.875 kohm, so 424.87 stays at 6 bends and 424.88 needs 7
check schematic.six_bends {
    gintar::rbias six -kohm 424.87
    set line [device six]
    expect_equal b= [field $line b] 6
    expect_equal l= [field $line l] 40u
}

check schematic.seven_bends {
    gintar::rbias seven -kohm 424.88
    set line [device seven]
    expect_equal b= [field $line b] 7
    expect_equal l= [field $line l] 34.85u
}

# 440 kohm is 297.54 um of body. Seven bends give a mean of 36.127 um
# (six give 41.46), the straight segment 35.775 um on the grid and the two
# end segments 1.4 um more, so the mean is 36.125 um and R is 439979 ohm.
check schematic.kohm_440 {
    gintar::rbias auto440 -kohm 440
    set line [device auto440]
    expect_equal w= [field $line w] 1u
    expect_equal b= [field $line b] 7
    expect_equal l= [field $line l] 36.125u
    expect_in title [title auto440] "439979 ohm"
    expect_in title [title auto440] "7 bends"
}

check schematic.kohm_given_bends {
    gintar::rbias given -kohm 14 -bends 2
    set line [device given]
    expect_equal b= [field $line b] 2
    expect_equal l= [field $line l] 2.30833u
}

# Mean of 5 + 2 * (2 + 0.4) / 3 = 6.6 um and R(2, 6.6, 2) = 17361.8 ohm
check schematic.length_bends {
    gintar::rbias folded -w 2 -l 5 -bends 2
    set line [device folded]
    expect_equal w= [field $line w] 2u
    expect_equal l= [field $line l] 6.6u
    expect_equal b= [field $line b] 2
    expect_in title [title folded] "17361.8 ohm"
}

check schematic.length_straight {
    gintar::rbias straight -w 2 -l 5
    set line [device straight]
    expect_equal w= [field $line w] 2u
    expect_equal l= [field $line l] 5u
    expect_equal b= [field $line b] ""
    expect_in title [title straight] "3621.67 ohm"
}

check schematic.missing_netlist {
    if {![catch {title no_such_cell}]} {
        error "a netlist that was never written was read"
    }
}

# PORTS
check ports.straight {
    gintar::rbias labels_straight -kohm 14
    expect_equal "layer of a" [lindex [port_entry labels_straight a] 0] metal1
    expect_equal "layer of b" [lindex [port_entry labels_straight b] 0] metal1
}

check ports.folded {
    gintar::rbias labels_folded -kohm 440
    expect_equal "layer of a" [lindex [port_entry labels_folded a] 0] metal1
    expect_equal "layer of b" [lindex [port_entry labels_folded b] 0] metal1
}

check ports.missing_label {
    gintar::rbias labels_none -kohm 14
    if {![catch {port_entry labels_none c}]} {
        error "a label that was never drawn was found"
    }
}

# Magic writes the inout class as bidirectional
check port_class.inout {
    gintar::rbias labels_class -kohm 14
    expect_equal "class of a" [lindex [port_entry labels_class a] 2] bidirectional
    expect_equal "class of b" [lindex [port_entry labels_class b] 2] bidirectional
}

# WIDE BODY FOLDING
# At -w 10 a first fold would leave segments under 1 um between 5.51 and
# 6.28 kohm, so such a body is drawn straight past the 40 um fold length
check wide_fold.straight {
    gintar::rbias wide_straight -w 10 -kohm 6
    set line [device wide_straight]
    expect_equal "bends" [field $line b] ""
    expect_equal "length" [field $line l] 43.65u
}

check wide_fold.folded {
    gintar::rbias wide_folded -w 10 -kohm 6.3
    expect_equal "bends" [field [device wide_folded] b] 2
}
