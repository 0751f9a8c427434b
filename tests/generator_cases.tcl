# ------------------------------------------------------------------------
# generator_cases.tcl : runs the generator cases inside Magic
# ------------------------------------------------------------------------
# Writes one line per case to $env(CASES_OUT): name, outcome (drew or
# error), whether a cell was left behind, and the message.

set status 1
if {[catch {
    set root [pwd]
    source [file join $root layout rfcells.tcl]
    source [file join $root tests cases generator_cases.tcl]
    set out [open $::env(CASES_OUT) w]
    set cases {}
    foreach {name generator params expect} $generator_cases {
        lappend cases $name {} $generator $params
    }
    foreach {name overrides generator params expect} $rule_cases {
        lappend cases $name $overrides $generator $params
    }
    foreach {name overrides generator params} $cases {
        array set saved [array get rules::value]
        array set rules::value $overrides
        set cell case_$name
        set failed [catch {rfcells::$generator $cell $params} message]
        array set rules::value [array get saved]
        set left [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
        puts $out [join [list $name [expr {$failed ? "error" : "drew"}] $left \
            [string map {"\n" " " "\t" " "} $message]] "\t"]
    }
    close $out
    set status 0
} message]} {
    puts stderr "generator cases: $message"
}
exit $status
