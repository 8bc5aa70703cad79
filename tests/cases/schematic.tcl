# Schematic view written for one call, read back by tests/test_package.py
lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar
set gintar::mag_dir [file join $env(GINTAR_WORK) mag]
set gintar::netlist_dir [file join $env(GINTAR_WORK) netlist]
gintar::shunt probe -w 2.5 -nf 7 -l 0.5
