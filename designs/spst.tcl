lappend auto_path [file join [pwd] gintar]
package require gintar

gintar::spst gintar_spst
gintar::write_views gintar_spst
