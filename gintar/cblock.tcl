namespace eval gintar::cblock_rules {
    variable area_ff 1.5       ;# fF/um2, CMIMA
    variable edge_ff 0.04      ;# fF/um, CMIMP
    variable bottom_enclosure 0.60  ;# MIM.c
    variable min_area 1.30     ;# MIM.f
    variable max_area 5625.0   ;# MIM.g
    variable top_metal 1.64    ;# TM1.a
}

proc gintar::cblock {name args} {
    set spec {
        {w real 10 {1.14 75}}
        {l real 10 {1.14 75}}
    }
    set options [gintar::parse_options gintar::cblock $spec $args]
    gintar::check_name gintar::cblock $name
    namespace upvar ::gintar::cblock_rules min_area min_area max_area max_area
    set area [expr {[dict get $options w] * [dict get $options l]}]
    if {$area < $min_area - 1e-9 || $area > $max_area + 1e-9} {
        error "gintar::cblock: a plate of [dict get $options w] by [dict get $options l] um is [format %.6g $area] um2, outside $min_area to $max_area um2 (MIM.f, MIM.g)"
    }

    gintar::new_cell $name
    gintar::draw_cblock $options
    gintar::save_cell $name
    gintar::cblock_schematic $name $options
    return $name
}

# Capacitance in fF that the plate asks for, from the process specification
proc gintar::cmim_ff {w l} {
    namespace upvar ::gintar::cblock_rules area_ff area_ff edge_ff edge_ff
    return [expr {$area_ff * $w * $l + $edge_ff * 2.0 * ($w + $l)}]
}

proc gintar::draw_cblock {options} {
    set w [dict get $options w]
    set l [dict get $options l]
    set margin $gintar::cblock_rules::bottom_enclosure

    # PLATES
    # The Vmim contact covers the whole plate, so Magic places its cuts
    # 0.36 um inside the plate edge (MIM.d) and TopMetal1 over all of it.
    gintar::rect m5 [expr {-$margin}] [expr {-$margin}] [expr {$w + $margin}] [expr {$l + $margin}]
    gintar::rect mimcap 0 0 $w $l
    gintar::rect mimcc 0 0 $w $l

    # TopMetal1 of a small plate is widened to TM1.a around it, each side by
    # whole grid steps so that rounding never leaves it 5 nm short
    set grow_x [gintar::cblock_widening $w]
    set grow_y [gintar::cblock_widening $l]
    set top_box [list [expr {-$grow_x}] [expr {-$grow_y}] [expr {$w + $grow_x}] [expr {$l + $grow_y}]]
    gintar::rect m6 {*}$top_box

    # PORTS
    gintar::pin top m6 {*}$top_box 1 inout signal
    gintar::pin bottom m5 [expr {-$margin}] 0 0 $l 2 inout signal
}

proc gintar::cblock_widening {side} {
    set steps [expr {($gintar::cblock_rules::top_metal - $side) / 2.0 / $gintar::grid}]
    return [expr {max(0, int(ceil($steps - 1e-6))) * $gintar::grid}]
}

proc gintar::cblock_schematic {name options} {
    set w [dict get $options w]
    set l [dict get $options l]
    set title [format "%s: cap_cmim capacitor, %.6g by %.6g um, %.6g fF by the process specification" \
        $name $w $l [gintar::cmim_ff $w $l]]
    set device "XC1 top bottom cap_cmim w=[gintar::um $w] l=[gintar::um $l]"
    return [gintar::write_subckt $name {top bottom} $title [list $device]]
}
