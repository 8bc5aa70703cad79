namespace eval gintar::shunt_rules {
    variable sd 0.38           ;# drain length, Cnt.f on both sides of a 0.16 cut
    variable source_sd 0.60    ;# source length, wider to part drain and source metal
    variable cut 0.16          ;# Cnt.a
    variable via 0.20          ;# Via1 and Via2 cut with border
    variable finger_metal 0.26 ;# where a finger carries Via1
    variable drain_metal 0.20
    variable source_metal 0.16 ;# M1.a, over the cut row alone
    variable source_vias 0.4   ;# share of a source finger, from its lower end, with Via1
    variable drain_vias 0.3    ;# share of a drain finger, from its upper end, with Via1
    variable drain_pad 1.0     ;# Metal2 under the Metal3 drain bus, one per drain finger
    variable endcap 0.20       ;# poly past Activ, Gat.c
    variable bar_gap 0.25      ;# gate bar to Activ
    variable bar 0.30
    variable ring_gap 0.60     ;# Activ to p+ ring, kept under 1.1 um so the p-well reads back whole
    variable bar_ring_gap 0.35
    variable ring 0.50         ;# width of both tap rings
    variable pring_nwell 0.62  ;# p+ tap to NWell inside ThickGateOx
    variable ntap_enclosure 0.62  ;# NWell around the n+ tap, NW.e1
}

proc gintar::shunt {name args} {
    set spec {
        {w real 10 {0.3 50}}
        {nf integer 10 {1 100}}
        {l real 0.45 {0.45 10}}
        {iso choice buried {buried}}
        {ring choice closed {closed}}
    }
    set options [gintar::parse_options gintar::shunt $spec $args]
    gintar::check_name gintar::shunt $name

    gintar::new_cell $name
    gintar::draw_shunt $options
    gintar::save_cell $name
    gintar::shunt_schematic $name $options
    return $name
}

proc gintar::draw_shunt {options} {
    namespace upvar ::gintar::shunt_rules sd sd source_sd source_sd cut cut via via \
        finger_metal fm drain_metal drain_metal source_metal source_metal \
        source_vias source_vias drain_vias drain_vias drain_pad drain_pad \
        endcap endcap bar_gap bar_gap bar bar ring_gap ring_gap \
        bar_ring_gap bar_ring_gap ring ring pring_nwell pring_nwell \
        ntap_enclosure ntap_enclosure
    set w [dict get $options w]
    set nf [dict get $options nf]
    set l [dict get $options l]
    set bus [gintar::to_grid [expr {max(2.0, $w * $nf / 60.0)}]]
    set drain_bus_width [gintar::to_grid [expr {max(2.0, $w * $nf / 150.0)}]]

    # Regions between gates alternate source (even) and drain (odd)
    set starts {}
    set centres {}
    set x 0.0
    for {set region 0} {$region <= $nf} {incr region} {
        set width [expr {$region % 2 ? $sd : $source_sd}]
        lappend starts $x
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $l}]
    }
    set length [expr {$x - $l}]
    set gate_first $source_sd
    set gate_last [lindex $starts end]

    # DEVICE
    gintar::rect hvndiff 0 0 $length $w
    set bar_top [expr {-$bar_gap}]
    set bar_bottom [expr {$bar_top - $bar}]
    for {set gate 0} {$gate < $nf} {incr gate} {
        set x [expr {[lindex $starts [expr {$gate + 1}]] - $l}]
        gintar::rect poly $x $bar_bottom [expr {$x + $l}] [expr {$w + $endcap}]
    }
    gintar::rect poly $gate_first $bar_bottom $gate_last $bar_top

    # SOURCE AND DRAIN FINGERS
    set via_bottom 0.07
    set via_top [expr {max($w - 0.07, $via_bottom + $via)}]
    set metal_top [expr {max($via_top + 0.05, 0.37)}]   ;# M1.d area on narrow fingers
    set drain_bus [expr {max($w + $endcap, $metal_top) + 0.30}]
    set source_bus [expr {$bar_bottom - 0.29}]
    set half [expr {$fm / 2.0}]
    set span [expr {$via_top - $via_bottom}]
    set source_via_top [gintar::to_grid [expr {$via_bottom + max($via, $source_vias * $span)}]]
    set drain_via_bottom [gintar::to_grid [expr {$via_top - max($via, $drain_vias * $span)}]]
    # Short fingers keep the wide Metal1 throughout, for M1.d
    set drain_wide_bottom [expr {$drain_via_bottom - 0.05}]
    set source_wide_top [expr {$source_via_top + 0.05}]
    if {$w < 2.0} {
        set drain_wide_bottom 0.02
        set source_wide_top $metal_top
    }
    # Each finger carries Via1 and Metal2 only at the end where it leaves the
    # device, the source below and the drain above. Drain and source Metal2
    # never run side by side, and the narrow Metal1 of both keeps the line to
    # ground coupling down. Every layout tried is in doc/shunt_layout.md.
    for {set region 0} {$region <= $nf} {incr region} {
        set xc [lindex $centres $region]
        gintar::rect hvndc [expr {$xc - $cut / 2}] 0.07 [expr {$xc + $cut / 2}] [expr {$w - 0.07}]
        if {$region % 2} {
            set narrow [expr {$drain_metal / 2.0}]
            gintar::rect m1 [expr {$xc - $narrow}] 0.02 [expr {$xc + $narrow}] $metal_top
            gintar::rect m1 [expr {$xc - $half}] $drain_wide_bottom [expr {$xc + $half}] $metal_top
            gintar::rect m2c [expr {$xc - $via / 2}] $drain_via_bottom [expr {$xc + $via / 2}] $via_top
            gintar::rect m2 [expr {$xc - $half}] [expr {$drain_via_bottom - 0.05}] [expr {$xc + $half}] [expr {$drain_bus + 0.1}]
        } else {
            set narrow [expr {$source_metal / 2.0}]
            gintar::rect m1 [expr {$xc - $narrow}] 0.02 [expr {$xc + $narrow}] $metal_top
            gintar::rect m1 [expr {$xc - $half}] 0.02 [expr {$xc + $half}] $source_wide_top
            gintar::rect m2c [expr {$xc - $via / 2}] $via_bottom [expr {$xc + $via / 2}] $source_via_top
            gintar::rect m2 [expr {$xc - $half}] [expr {$source_bus - 0.1}] [expr {$xc + $half}] [expr {$source_via_top + 0.05}]
        }
    }

    # SOURCE BUS ON METAL2 AND METAL3
    set bottom [expr {$source_bus - $bus}]
    gintar::rect m2 0 $bottom $length $source_bus
    gintar::rect m3 0 $bottom $length $source_bus
    gintar::rect m3c 0.1 [expr {$bottom + 0.1}] [expr {$length - 0.1}] [expr {$source_bus - 0.1}]

    # DRAIN BUS ON METAL3, A METAL2 PAD UNDER IT FOR EACH DRAIN FINGER
    set drain_top [expr {$drain_bus + $drain_bus_width}]
    gintar::rect m3 0 $drain_bus $length $drain_top
    for {set region 1} {$region <= $nf} {incr region 2} {
        set xc [lindex $centres $region]
        set left [expr {max(0.0, $xc - $drain_pad / 2.0)}]
        set right [expr {min($length, $xc + $drain_pad / 2.0)}]
        gintar::rect m2 $left $drain_bus $right $drain_top
        gintar::rect m3c [expr {$left + 0.05}] [expr {$drain_bus + 0.05}] [expr {$right - 0.05}] [expr {$drain_top - 0.05}]
    }

    # GATE BAR AND LEAD
    set bar_middle [expr {($bar_top + $bar_bottom) / 2.0}]
    # The gate is taken out under the first drain finger, which lies past the
    # gate bar when there is a single finger, so the bar's Metal1 reaches it.
    set xg [lindex $centres 1]
    set bar_metal_end [expr {max($gate_last - 0.02, $xg + 0.3)}]
    gintar::rect m1 [expr {$gate_first + 0.02}] [expr {$bar_middle - 0.13}] $bar_metal_end [expr {$bar_middle + 0.13}]
    gintar::rect pc [expr {$gate_first + 0.07}] [expr {$bar_middle - $cut / 2}] [expr {$gate_last - 0.07}] [expr {$bar_middle + $cut / 2}]
    set lead_bottom [expr {$source_bus - $bus - 0.6}]
    gintar::rect m2 [expr {$xg - 0.25}] [expr {$bar_middle - 0.15}] [expr {$xg + 0.25}] [expr {$bar_middle + 0.15}]
    gintar::rect m3 [expr {$xg - 0.25}] [expr {$bar_middle - 0.15}] [expr {$xg + 0.25}] [expr {$bar_middle + 0.15}]
    gintar::rect m4 [expr {$xg - 0.15}] $lead_bottom [expr {$xg + 0.15}] [expr {$bar_middle + 0.15}]
    foreach cut_layer {m2c m3c via3} {
        gintar::rect $cut_layer [expr {$xg - $via / 2}] [expr {$bar_middle - $via / 2}] [expr {$xg + $via / 2}] [expr {$bar_middle + $via / 2}]
    }

    # P+ RING ON THE ISOLATED P-WELL
    set px0 [expr {-$ring_gap - $ring}]
    set py0 [expr {$bar_bottom - $bar_ring_gap - $ring}]
    set px1 [expr {$length + $ring_gap + $ring}]
    set py1 [expr {$w + $ring_gap + $ring}]
    gintar::tap_ring hvptap hvptapc $px0 $py0 $px1 $py1 $ring $cut

    # N+ RING ON THE ISOLATION WELL
    set nx0 [expr {$px0 - $pring_nwell}]
    set ny0 [expr {$py0 - $pring_nwell}]
    set nx1 [expr {$px1 + $pring_nwell}]
    set ny1 [expr {$py1 + $pring_nwell}]
    set well_width [expr {2 * $ntap_enclosure + $ring}]
    gintar::rect pwell $nx0 $ny0 $nx1 $ny1
    gintar::ring nwell [expr {$nx0 - $well_width}] [expr {$ny0 - $well_width}] \
        [expr {$nx1 + $well_width}] [expr {$ny1 + $well_width}] $well_width
    set tx0 [expr {$nx0 - $ntap_enclosure - $ring}]
    set ty0 [expr {$ny0 - $ntap_enclosure - $ring}]
    set tx1 [expr {$nx1 + $ntap_enclosure + $ring}]
    set ty1 [expr {$ny1 + $ntap_enclosure + $ring}]
    gintar::tap_ring hvntap hvntapc $tx0 $ty0 $tx1 $ty1 $ring $cut

    # BURIED LAYER
    gintar::rect dnwell [expr {$nx0 - $well_width}] [expr {$ny0 - $well_width}] \
        [expr {$nx1 + $well_width}] [expr {$ny1 + $well_width}]

    # PORTS
    gintar::pin line m3 0 $drain_bus $length $drain_top 1 inout signal
    gintar::pin gate m4 [expr {$xg - 0.15}] $lead_bottom [expr {$xg + 0.15}] [expr {$lead_bottom + 0.3}] 2 input signal
    gintar::pin gnd m2 0 [expr {$source_bus - $bus}] $length $source_bus 3 inout ground
    gintar::pin bulk m1 $px0 $py0 [expr {$px0 + $ring}] $py1 4 inout ground
    gintar::pin well m1 $tx0 $ty0 [expr {$tx0 + $ring}] $ty1 5 inout power
}

proc gintar::shunt_schematic {name options} {
    set w [dict get $options w]
    set nf [dict get $options nf]
    set l [dict get $options l]
    set total [expr {$w * $nf}]
    set title "$name: isolated sg13_hv_nmos shunt, $nf fingers of $w um, l = $l um"
    set body [list "XM1 line gate gnd bulk sg13_hv_nmos w=[gintar::um $total] l=[gintar::um $l] ng=$nf"]
    return [gintar::write_subckt $name {line gate gnd bulk well} $title $body]
}
