lappend auto_path [file join [pwd] gintar]
package require gintar

# EXAMPLE AND SWITCH DEVICE
gintar::shunt sw2 -w 40 -nf 10 -iso buried -ring closed
gintar::shunt shunt300 -w 10 -nf 30 -iso buried -ring closed

# EDGES OF THE OPTION RANGES
gintar::shunt shunt_min -w 0.3 -nf 1
gintar::shunt shunt_long -w 1 -nf 3 -l 10
gintar::shunt shunt_many -w 0.5 -nf 100

foreach cell {sw2 shunt300 shunt_min shunt_long shunt_many} {
    gintar::write_views $cell
}
