# Command-line entry of the logical-effort sizer: tclsh le/size.tcl PATHFILE
source [file join [file dirname [file normalize [info script]]] le.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh le/size.tcl PATHFILE"
    exit 2
}

if {[catch {zedet::le::report [zedet::le::size [zedet::le::read_path [lindex $argv 0]]]} text]} {
    puts stderr "size.tcl: $text"
    exit 1
}
puts $text
