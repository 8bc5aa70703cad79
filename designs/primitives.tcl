lappend auto_path [file join [pwd] gintar]
package require gintar

gintar::shunt sw2 -w 40 -nf 10 -iso buried -ring closed
gintar::shunt shunt300 -w 10 -nf 30 -iso buried -ring closed

foreach cell {sw2 shunt300} {
    gintar::write_views $cell
}
