# Reads the size files named in SIZES_FILES and prints "number PATH NAME VALUE"
# with each value as Tcl arithmetic sees it, or "text" when expr refuses it.
lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar
foreach path $env(SIZES_FILES) {
    if {[catch {gintar::read_sizes $path} sizes]} {
        puts "refused $path $sizes"
        continue
    }
    dict for {name value} $sizes {
        if {[catch {expr {$value + 0}} number]} {
            set number text
        }
        puts "number $path $name $number"
    }
}
