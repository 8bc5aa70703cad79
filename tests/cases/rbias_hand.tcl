# The example bias resistor of designs/primitives.tcl, drawn into the test's own folder
lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar
foreach {name folder} {mag_dir mag netlist_dir netlist gds_dir gds lef_dir lef} {
    set gintar::$name [file join $env(GINTAR_WORK) $folder]
}
gintar::rbias rb -kohm 14
gintar::write_views rb
