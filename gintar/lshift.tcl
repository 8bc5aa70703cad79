# SIZES

namespace eval gintar::lshift_rules {
    variable sizes_file designs/lshift.sizes
    variable forms {diode rail drop split}
    variable finger_max 10.0          ;# um, the kit's models are characterised up to this finger width
    variable plate_max 75.0           ;# um, MIM.g
    variable segment_max 20.0         ;# um, longest gate of one device
    variable common {
        input_nmos_um input_pmos_um input_length_um input_weak_length_um
        pulldown_um pulldown_length_um pair_um pair_length_um
        inner_nmos_um inner_pmos_um outer_nmos_um outer_pmos_um buffer_length_um
    }
    variable by_form {
        diode {diode_um diode_length_um bleeder_um bleeder_length_um}
        drop {diode_um diode_length_um bleeder_um bleeder_length_um reservoir_pf}
        split {diode_um diode_length_um bleeder_um bleeder_length_um reservoir_pf
               floor_diodes floor_um floor_length_um floor_bleeder_um floor_bleeder_length_um floor_pf
               high_pulldown_um high_pair_um high_pair_length_um cascode_nmos_um cascode_pmos_um}
        rail {pass_um pass_length_um reference_um reference_length_um bias_um bias_length_um
              amp_pair_um amp_pair_length_um mirror_um mirror_length_um tail_um tail_length_um
              compensation_pf bleeder_um bleeder_length_um reservoir_pf}
    }
}

# The sizes of one form, checked: every size the form needs, positive, and
# no size that the form does not use
proc gintar::lshift_sizes {path} {
    namespace upvar ::gintar::lshift_rules forms forms common common by_form by_form
    set sizes [gintar::read_sizes $path]
    if {![dict exists $sizes supply_form]} {
        error "gintar::lshift: $path gives no supply_form"
    }
    set form [dict get $sizes supply_form]
    if {$form ni $forms} {
        error "gintar::lshift: supply_form \"$form\", allowed: [join $forms {, }]"
    }
    set needed [concat $common [dict get $by_form $form]]
    foreach name $needed {
        if {![dict exists $sizes $name]} {
            error "gintar::lshift: the $form form needs $name, which $path does not give"
        }
        set value [dict get $sizes $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "gintar::lshift: $name is \"$value\", not a positive number"
        }
        if {$name eq "floor_diodes" && $value != int($value)} {
            error "gintar::lshift: floor_diodes is $value, not a whole number"
        }
    }
    dict for {name value} $sizes {
        if {$name ne "supply_form" && $name ni $needed} {
            error "gintar::lshift: $name is not used by the $form form"
        }
    }
    return $sizes
}

# SCHEMATIC
# Written from the sizes alone; the layout's geometry is never read here

proc gintar::lshift_fingers {width} {
    return [expr {max(1, int(ceil($width / $gintar::lshift_rules::finger_max - 1e-9)))}]
}

# A gate longer than the longest segment is drawn as equal devices in series
proc gintar::lshift_mos {label type drain gate source bulk width length} {
    set count [expr {max(1, int(ceil($length / $gintar::lshift_rules::segment_max - 1e-9)))}]
    set segment [expr {double($length) / $count}]
    set fingers [gintar::lshift_fingers $width]
    if {$count == 1} {
        return "X$label $drain $gate $source $bulk sg13_$type w=[gintar::um $width] l=[gintar::um $segment] ng=$fingers"
    }
    set lines {}
    set upper $drain
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $source : "${label}_$index"}]
        lappend lines "X${label}_s$index $upper $gate $lower $bulk sg13_$type w=[gintar::um $width] l=[gintar::um $segment] ng=$fingers"
        set upper $lower
    }
    return [join $lines "\n"]
}

# Equal square plates, repeated, because a subcircuit of our own takes no m=
proc gintar::lshift_reservoir {label plus minus pf} {
    namespace upvar ::gintar::cblock_rules area_ff area_ff edge_ff edge_ff
    set side_max $gintar::lshift_rules::plate_max
    set plate_pf [expr {($area_ff * $side_max ** 2 + $edge_ff * 4 * $side_max) / 1000.0}]
    set count [expr {int(ceil($pf / $plate_pf - 1e-9))}]
    set side [gintar::cmim_side [expr {double($pf) / $count}]]
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "X$label$index $plus $minus cap_cmim w=[gintar::um $side] l=[gintar::um $side]"
    }
    return $lines
}

proc gintar::lshift_schematic {name sizes} {
    set form [dict get $sizes supply_form]
    foreach key [dict keys $sizes] {
        if {$key ne "supply_form"} {
            set $key [dict get $sizes $key]
        }
    }
    # high side of the level shifter and both buffers
    set high [expr {$form eq "diode" ? "vdd" : "vr"}]

    set body {}
    # Each pull-down's gate rises fast and falls slowly, so the pull-down that
    # turns on holds its node before the other lets go. A node left floating
    # for that moment was pulled 0.3 V below vss by the pair's gate
    # capacitance, which put 3.4 V across the pair at ff_cold.
    lappend body "* input stage, 1.2 V"
    lappend body [gintar::lshift_mos Mni lv_nmos inb in vss vss $input_nmos_um $input_weak_length_um]
    lappend body [gintar::lshift_mos Mpi lv_pmos inb in vddl vddl $input_pmos_um $input_length_um]
    lappend body [gintar::lshift_mos Mnj lv_nmos inn in vss vss $input_nmos_um $input_length_um]
    lappend body [gintar::lshift_mos Mpj lv_pmos inn in vddl vddl $input_pmos_um $input_weak_length_um]
    lappend body [gintar::lshift_mos Mnk lv_nmos ind inn vss vss $input_nmos_um $input_weak_length_um]
    lappend body [gintar::lshift_mos Mpk lv_pmos ind inn vddl vddl $input_pmos_um $input_length_um]

    lappend body "* level shifter"
    lappend body [gintar::lshift_mos Mn1 hv_nmos x1 ind vss vss $pulldown_um $pulldown_length_um]
    lappend body [gintar::lshift_mos Mn2 hv_nmos x2 inb vss vss $pulldown_um $pulldown_length_um]
    lappend body [gintar::lshift_mos Mp1 hv_pmos x1 x2 $high $high $pair_um $pair_length_um]
    lappend body [gintar::lshift_mos Mp2 hv_pmos x2 x1 $high $high $pair_um $pair_length_um]

    # ctl follows x2 and ctl_b follows x1, two inverters each
    lappend body "* ctl buffer"
    set top [expr {$form eq "diode" ? "vd" : $high}]
    lappend body [gintar::lshift_mos Mnc1 hv_nmos y2 x2 vss vss $inner_nmos_um $buffer_length_um]
    lappend body [gintar::lshift_mos Mpc1 hv_pmos y2 x2 $high $high $inner_pmos_um $buffer_length_um]
    lappend body [gintar::lshift_mos Mnc2 hv_nmos ctl y2 vss vss $outer_nmos_um $buffer_length_um]
    lappend body [gintar::lshift_mos Mpc2 hv_pmos ctl y2 $top $top $outer_pmos_um $buffer_length_um]
    lappend body "* ctl_b buffer"
    lappend body [gintar::lshift_mos Mnb1 hv_nmos y1 x1 vss vss $inner_nmos_um $buffer_length_um]
    lappend body [gintar::lshift_mos Mpb1 hv_pmos y1 x1 $high $high $inner_pmos_um $buffer_length_um]
    if {$form eq "split"} {
        lappend body {*}[gintar::lshift_high_side $sizes]
    } else {
        lappend body [gintar::lshift_mos Mnb2 hv_nmos ctl_b y1 vss vss $outer_nmos_um $buffer_length_um]
        lappend body [gintar::lshift_mos Mpb2 hv_pmos ctl_b y1 $high $high $outer_pmos_um $buffer_length_um]
    }

    switch -- $form {
        diode {
            lappend body "* gate level: pmos diode in ctl's pull-up, bled from ctl"
            lappend body [gintar::lshift_mos Mpd hv_pmos vd vd vdd vdd $diode_um $diode_length_um]
            lappend body [gintar::lshift_mos Mnl hv_nmos ctl vddl vss vss $bleeder_um $bleeder_length_um]
        }
        drop - split {
            lappend body "* low side a pmos diode below vdd, bled and held by the reservoir"
            lappend body [gintar::lshift_mos Mpd hv_pmos vr vr vdd vdd $diode_um $diode_length_um]
            lappend body [gintar::lshift_mos Mnl hv_nmos vr vddl vss vss $bleeder_um $bleeder_length_um]
            lappend body {*}[gintar::lshift_reservoir Cr vr vss $reservoir_pf]
        }
        rail {
            lappend body "* reference, a pmos diode below vdd"
            lappend body [gintar::lshift_mos Mpr hv_pmos ref ref vdd vdd $reference_um $reference_length_um]
            lappend body [gintar::lshift_mos Mnr hv_nmos ref vddl vss vss $bias_um $bias_length_um]
            lappend body "* error amplifier; the pass gate rests at vdd until the pair pulls it down"
            lappend body [gintar::lshift_mos Mna hv_nmos fold vr tail vss $amp_pair_um $amp_pair_length_um]
            lappend body [gintar::lshift_mos Mnb hv_nmos pg ref tail vss $amp_pair_um $amp_pair_length_um]
            lappend body [gintar::lshift_mos Mpm hv_pmos fold fold vdd vdd $mirror_um $mirror_length_um]
            lappend body [gintar::lshift_mos Mpo hv_pmos pg fold vdd vdd $mirror_um $mirror_length_um]
            lappend body [gintar::lshift_mos Mnt hv_nmos tail vddl vss vss $tail_um $tail_length_um]
            lappend body "* pass device, compensation and reservoir"
            lappend body [gintar::lshift_mos Mpp hv_pmos vr pg vdd vdd $pass_um $pass_length_um]
            set side [gintar::cmim_side $compensation_pf]
            lappend body "XCc vdd pg cap_cmim w=[gintar::um $side] l=[gintar::um $side]"
            lappend body [gintar::lshift_mos Mnl hv_nmos vr vddl vss vss $bleeder_um $bleeder_length_um]
            lappend body {*}[gintar::lshift_reservoir Cr vr vss $reservoir_pf]
        }
    }
    set title "$name: 1.2 V to 3.3 V level shifter with complementary outputs, $form supply form"
    return [gintar::write_subckt $name {in ctl ctl_b vddl vdd vss} $title $body]
}

# ctl_b is pulled up from vdd itself through a stack that keeps every device
# within its rating: the pull-up's gate swings between vdd and a floor some
# 2.5 V below it, and cascodes on the floor and on vr take the rest. A
# cascode on vddl left 3.43 V across itself at sf_cold, where the slow nmos
# barely conducts at 1.08 V.
proc gintar::lshift_high_side {sizes} {
    foreach key [dict keys $sizes] {
        set $key [dict get $sizes $key]
    }
    set lines {}
    lappend lines "* floor of the high side, a pmos diode stack below vdd"
    set upper vdd
    for {set index 1} {$index <= int($floor_diodes)} {incr index} {
        set lower [expr {$index == $floor_diodes ? "vn" : "f$index"}]
        lappend lines [gintar::lshift_mos Mf$index hv_pmos $lower $lower $upper $upper $floor_um $floor_length_um]
        set upper $lower
    }
    lappend lines [gintar::lshift_mos Mnf hv_nmos vn vddl vss vss $floor_bleeder_um $floor_bleeder_length_um]
    set side [gintar::cmim_side $floor_pf]
    lappend lines "XCf vn vss cap_cmim w=[gintar::um $side] l=[gintar::um $side]"

    lappend lines "* high-side level shifter, cascoded on vr and on the floor"
    lappend lines [gintar::lshift_mos Mh1 hv_nmos k1 ind vss vss $high_pulldown_um $pulldown_length_um]
    lappend lines [gintar::lshift_mos Mh2 hv_nmos k2 inb vss vss $high_pulldown_um $pulldown_length_um]
    lappend lines [gintar::lshift_mos Mhn1 hv_nmos m1 vr k1 vss $cascode_nmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mhn2 hv_nmos m2 vr k2 vss $cascode_nmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mhp1 hv_pmos m1 vn h1 h1 $cascode_pmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mhp2 hv_pmos m2 vn h2 h2 $cascode_pmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mhq1 hv_pmos h1 h2 vdd vdd $high_pair_um $high_pair_length_um]
    lappend lines [gintar::lshift_mos Mhq2 hv_pmos h2 h1 vdd vdd $high_pair_um $high_pair_length_um]

    lappend lines "* pull-up pre-driver between the floor and vdd"
    lappend lines [gintar::lshift_mos Mnq hv_nmos q h1 vn vss $inner_nmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mpq hv_pmos q h1 vdd vdd $inner_pmos_um $buffer_length_um]

    lappend lines "* ctl_b output stack"
    lappend lines [gintar::lshift_mos Mpb2 hv_pmos u2 q vdd vdd $outer_pmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mpb3 hv_pmos ctl_b vn u2 u2 $outer_pmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mnb3 hv_nmos ctl_b vr t2 vss $outer_nmos_um $buffer_length_um]
    lappend lines [gintar::lshift_mos Mnb2 hv_nmos t2 y1 vss vss $outer_nmos_um $buffer_length_um]
    return $lines
}
