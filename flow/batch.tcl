# Runs one design script in Magic and leaves with its status, so that make
# sees a Tcl error instead of a console waiting for input.
if {[catch {source $env(DESIGN_SCRIPT)} message]} {
    puts stderr "error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
