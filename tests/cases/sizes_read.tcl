# Reads the size files named in SIZES_FILES and prints each as "sizes PATH NAME VALUE"
# lines, or "refused PATH MESSAGE" when the reader stops.
lappend auto_path [file join $env(GINTAR_ROOT) gintar]
package require gintar
foreach path $env(SIZES_FILES) {
    if {[catch {gintar::read_sizes $path} sizes]} {
        puts "refused $path $sizes"
        continue
    }
    dict for {name value} $sizes {
        puts "sizes $path $name $value"
    }
}
