namespace eval gintar::rbias_rules {
    variable sheet 1360.0      ;# ohm per square, rsh_rhigh at res_typ
    variable width_loss 0.08   ;# resistors_mod.lib narrows the body by 0.04 um twice
    variable end 80.0          ;# ohm um at each contact, rzspec
    variable kappa 1.85        ;# corner squares of a bend, as resistors_mod.lib counts them
    variable space 0.18        ;# between segments, the kit's ps
    variable cut 0.16          ;# Cnt.a
    variable body_cut 0.20     ;# Rhi.d, exact
    variable poly_cut 0.07     ;# Cnt.d
    variable head_clear 0.40   ;# free end past the neighbouring bend, Sal.c plus Sal.d
    variable auto_segment 40.0 ;# longest segment when the proc folds the body
    variable max_bends 40
    variable max_kohm 2000.0
}

proc gintar::rbias {name args} {
    set spec {
        {kohm value "" {0 1e9}}
        {w real 1.0 {0.5 10}}
        {l real "" {0.5 200}}
        {bends integer "" {0 40}}
    }
    set options [gintar::parse_options gintar::rbias $spec $args]
    gintar::check_name gintar::rbias $name
    set options [gintar::rbias_body $options]

    gintar::new_cell $name
    gintar::draw_rbias $options
    gintar::save_cell $name
    gintar::rbias_schematic $name $options
    return $name
}

# Resistance in ohm of a body of bends + 1 segments of mean length l, by the
# formula of the kit's rhigh subcircuit at res_typ and 27 C
proc gintar::rhigh_ohm {w l bends} {
    namespace upvar ::gintar::rbias_rules sheet sheet width_loss width_loss end end kappa kappa space space
    set squares [expr {(($bends + 1) * $l + (2.0 / $kappa * ($w - 0.04) + $space) * $bends) / ($w - $width_loss)}]
    return [expr {$sheet * $squares + 2.0 * $end / $w}]
}

# Extension of the two end segments past the bends of their neighbours
proc gintar::rbias_extension {w bends} {
    if {$bends == 0} {
        return 0.0
    }
    return [expr {$w + $gintar::rbias_rules::head_clear}]
}

# Completes the options with the segment length and the bends, from -kohm or
# from -l, and the mean segment length that the schematic and LVS use
proc gintar::rbias_body {options} {
    namespace upvar ::gintar::rbias_rules auto_segment auto_segment max_bends max_bends max_kohm max_kohm
    set kohm [dict get $options kohm]
    set w [dict get $options w]
    set l [dict get $options l]
    set bends [dict get $options bends]
    if {$bends == 1} {
        error "gintar::rbias: -bends 1 is refused, because both heads of a single bend face each other 0.18 um apart; use 0 or 2 to $max_bends"
    }

    if {$kohm eq "" && $l eq ""} {
        error "gintar::rbias: give -kohm, or -l (with -w) for the body"
    }
    if {$kohm ne "" && $l ne ""} {
        error "gintar::rbias: give -kohm or -l, not both"
    }

    if {$l ne ""} {
        if {$bends eq ""} {
            set bends 0
        }
        set segment $l
    } else {
        set ohm [expr {$kohm * 1000.0}]
        if {$bends eq ""} {
            set low [gintar::rhigh_ohm $w 0.5 0]
            set high [expr {min($max_kohm * 1000.0, [gintar::rhigh_ohm $w $auto_segment $max_bends])}]
        } else {
            set low [gintar::rhigh_ohm $w [expr {$bends == 0 ? 0.5 : [gintar::rbias_min_mean $w $bends]}] $bends]
            set high [expr {min($max_kohm * 1000.0, [gintar::rhigh_ohm $w 200.0 $bends])}]
        }
        if {$ohm < $low || $ohm > $high} {
            set range [format "%.4g to %.4g kohm" [expr {$low / 1000.0}] [expr {$high / 1000.0}]]
            set shape "-w $w[expr {$bends eq {} ? {} : " -bends $bends"}]"
            error "gintar::rbias: -kohm $kohm can't be drawn with $shape; the range is $range"
        }
        if {$bends eq ""} {
            set bends 0
            # A wide body whose first fold would leave segments under 1 um
            # stays straight past the fold length.
            while {[gintar::rbias_mean $ohm $w $bends] > $auto_segment} {
                set next [expr {$bends == 0 ? 2 : $bends + 1}]
                if {[gintar::rbias_mean $ohm $w $next] < [gintar::rbias_min_mean $w $next]} {
                    break
                }
                set bends $next
            }
        }
        set mean [gintar::rbias_mean $ohm $w $bends]
        set segment [expr {$mean - 2.0 * [gintar::rbias_extension $w $bends] / ($bends + 1)}]
        set segment [gintar::to_grid $segment]
    }

    set extension [gintar::rbias_extension $w $bends]
    if {$bends > 0 && $segment < 1.0} {
        error "gintar::rbias: segments of $segment um are too short to bend; give fewer -bends or a longer body"
    }
    set mean [expr {$segment + 2.0 * $extension / ($bends + 1)}]
    dict set options bends $bends
    dict set options segment $segment
    dict set options mean $mean
    dict set options ohm [gintar::rhigh_ohm $w $mean $bends]
    return $options
}

proc gintar::rbias_mean {ohm w bends} {
    namespace upvar ::gintar::rbias_rules sheet sheet width_loss width_loss end end kappa kappa space space
    set squares [expr {($ohm - 2.0 * $end / $w) / $sheet}]
    return [expr {($squares * ($w - $width_loss) - (2.0 / $kappa * ($w - 0.04) + $space) * $bends) / ($bends + 1)}]
}

proc gintar::rbias_min_mean {w bends} {
    return [expr {1.0 + 2.0 * [gintar::rbias_extension $w $bends] / ($bends + 1)}]
}

proc gintar::draw_rbias {options} {
    namespace upvar ::gintar::rbias_rules space space cut cut body_cut body_cut poly_cut poly_cut
    set w [dict get $options w]
    set bends [dict get $options bends]
    set segment [dict get $options segment]
    set extension [gintar::rbias_extension $w $bends]
    set pitch [expr {$w + $space}]
    set head [expr {$body_cut + $cut + $poly_cut}]

    # BODY
    # Segment k runs up from 0 to segment; a bend joins k to k + 1 at the
    # top for even k and at the bottom for odd k.
    set ends {}
    for {set k 0} {$k <= $bends} {incr k} {
        set x [expr {$k * $pitch}]
        set bottom 0.0
        set top $segment
        if {$k == 0} {
            set bottom [expr {-$extension}]
            lappend ends [list $x $bottom -1]
        }
        if {$k == $bends} {
            if {$k % 2 == 0} {
                set top [expr {$segment + $extension}]
                lappend ends [list $x $top 1]
            } else {
                set bottom [expr {-$extension}]
                lappend ends [list $x $bottom -1]
            }
        }
        gintar::rect xres $x $bottom [expr {$x + $w}] $top
        if {$k < $bends} {
            set right [expr {$x + $pitch + $w}]
            if {$k % 2 == 0} {
                gintar::rect xres $x $segment $right [expr {$segment + $w}]
            } else {
                gintar::rect xres $x [expr {-$w}] $right 0
            }
        }
    }

    # HEADS AND PORTS
    set index 1
    foreach end $ends port {a b} {
        lassign $end x y direction
        set outer [expr {$y + $direction * $head}]
        set near [expr {$y + $direction * $body_cut}]
        set far [expr {$near + $direction * $cut}]
        set y0 [expr {min($y, $outer)}]
        set y1 [expr {max($y, $outer)}]
        gintar::rect poly $x $y0 [expr {$x + $w}] $y1
        gintar::rect pc [expr {$x + $poly_cut}] [expr {min($near, $far)}] [expr {$x + $w - $poly_cut}] [expr {max($near, $far)}]
        gintar::rect m1 $x $y0 [expr {$x + $w}] $y1
        gintar::pin $port m1 $x $y0 [expr {$x + $w}] $y1 $index inout signal
        incr index
    }
}

proc gintar::rbias_schematic {name options} {
    set w [dict get $options w]
    set mean [dict get $options mean]
    set bends [dict get $options bends]
    set title [format "%s: rhigh bias resistor, %.6g ohm by the kit's formula, w = %.6g um, %d bends" \
        $name [dict get $options ohm] $w $bends]
    # The body terminal is the substrate, node 0 as in the extraction; left
    # floating it let the kit model's body bias move the value by 17 %.
    set device "XR1 a b 0 rhigh w=[gintar::um $w] l=[format %.6gu $mean]"
    if {$bends > 0} {
        append device " b=$bends"
    }
    return [gintar::write_subckt $name {a b} $title [list $device]]
}
