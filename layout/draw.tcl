# Draw the int1 core, failing on any error

# Magic exits 0 after a Tcl error in a script given on its command line, so the drawing runs
# inside catch and an error ends Magic with status 1.
if {[catch {source layout/int1.tcl}]} {
    puts stderr "layout: $::errorInfo"
    exit 1
}
quit -noprompt
