lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar

# VIEWS IN THE TEST FOLDER
foreach {name folder} {mag_dir mag netlist_dir netlist gds_dir gds lef_dir lef} {
    set gintar::$name [file join $env(GINTAR_WORK) $folder]
}

# A layout edit is sourced before the switch is drawn, so that it reaches
# the .mag views that make pex extracts and the GDS alike
if {[info exists env(SPST_PROBE_EDIT)] && $env(SPST_PROBE_EDIT) ne ""} {
    source $env(SPST_PROBE_EDIT)
}

gintar::spst gintar_spst
gintar::write_views gintar_spst
