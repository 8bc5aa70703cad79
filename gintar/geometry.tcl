# Coordinates are in um, rounded to the kit grid before they reach Magic
proc gintar::to_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc gintar::set_box {x0 y0 x1 y1} {
    set coords {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend coords [format %.3fum [gintar::to_grid $value]]
    }
    box {*}$coords
}

proc gintar::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "gintar::rect: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    gintar::set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Four sides of a closed ring whose outer edge is the given box
proc gintar::ring {layer x0 y0 x1 y1 width} {
    gintar::rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    gintar::rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    gintar::rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    gintar::rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# Contact strips along the middle of each side of a ring. The corners are
# left free so that the cut arrays of two sides never meet.
proc gintar::ring_contacts {layer x0 y0 x1 y1 width cut} {
    set inset [expr {($width - $cut) / 2.0}]
    set corner [expr {$width + 0.2}]
    set a [expr {$x0 + $inset}]
    set b [expr {$y0 + $inset}]
    set c [expr {$x1 - $inset}]
    set d [expr {$y1 - $inset}]
    gintar::rect $layer [expr {$x0 + $corner}] $b [expr {$x1 - $corner}] [expr {$b + $cut}]
    gintar::rect $layer [expr {$x0 + $corner}] [expr {$d - $cut}] [expr {$x1 - $corner}] $d
    gintar::rect $layer $a [expr {$y0 + $corner}] [expr {$a + $cut}] [expr {$y1 - $corner}]
    gintar::rect $layer [expr {$c - $cut}] [expr {$y0 + $corner}] $c [expr {$y1 - $corner}]
}

# Diffusion ring with Metal1 over it and a row of cuts along each side
proc gintar::tap_ring {diffusion contact x0 y0 x1 y1 width cut} {
    gintar::ring $diffusion $x0 $y0 $x1 $y1 $width
    gintar::ring m1 $x0 $y0 $x1 $y1 $width
    gintar::ring_contacts $contact $x0 $y0 $x1 $y1 $width $cut
}

proc gintar::pin {name layer x0 y0 x1 y1 index direction use} {
    gintar::set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# Start an empty cell of this name in the open session
proc gintar::new_cell {name} {
    load $name -silent
    gintar::set_box -5000 -5000 5000 5000
    erase *
    erase labels
}

proc gintar::save_cell {name} {
    variable mag_dir
    file mkdir $mag_dir
    save [file join $mag_dir $name]
}

# GDS and LEF of a saved cell, into build/gds and build/lef
proc gintar::write_views {name} {
    variable gds_dir
    variable lef_dir
    variable mag_dir
    file mkdir $gds_dir $lef_dir
    load [file join $mag_dir $name]
    select top cell
    cif ostyle gdsii
    gds write [file join $gds_dir $name.gds]
    lef write [file join $lef_dir $name.lef]
}
