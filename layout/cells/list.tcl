#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# list.tcl : prints the names of the test cells
# ------------------------------------------------------------------------
# With the argument "transistors", only the cells that hold a transistor,
# which are the ones the guard-ring rule judges.

source [file join [file dirname [info script]] testcells.tcl]

set drawn_with_transistors {nfet nfet_pair pfet pfet_mirror}
set names {}
foreach {name spec} $testcells {
    if {[lindex $argv 0] eq "transistors" &&
        [dict get $spec generator] ni $drawn_with_transistors} {
        continue
    }
    lappend names $name
}
puts [join $names]
