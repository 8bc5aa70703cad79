lappend auto_path [file join [pwd] gintar]
package require gintar

# The driver is not drawn yet; its schematic is written from the sizes
gintar::lshift_schematic gintar_lshift [gintar::lshift_sizes $gintar::lshift_rules::sizes_file]
