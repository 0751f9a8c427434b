# ------------------------------------------------------------------------
# build.tcl : draws every test cell and writes its GDS
# ------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile ... build.tcl

set root [pwd]
source [file join $root layout rfcells.tcl]
source [file join $root layout cells testcells.tcl]

set out [file join $root build gds]
file mkdir $out
set only [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : [dict keys $testcells]}]

proc build_cell {name spec out} {
    set generator [dict get $spec generator]
    set device [rfcells::$generator ${name}_dev [dict get $spec params]]

    # ring around the device, clear of every layer it draws
    set clear [rules::get tap.diff.space]
    lassign [dict get $device bbox] x0 y0 x1 y1
    set box [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
    set ring [rfcells::guard_ring ${name}_ring [dict merge [dict get $spec ring] [list box $box]]]

    # top cell with both instances and its own port labels
    rfcells::new_cell $name
    foreach child [list ${name}_dev ${name}_ring] {
        box values 0 0 0 0
        getcell $child child 0 0 parent 0 0
    }
    set index 1
    foreach part [list $device $ring] {
        dict for {net shape} [dict get $part ports] {
            lassign $shape layer px0 py0 px1 py1
            rfcells::pin $net $layer [rules::units $px0] [rules::units $py0] \
                [rules::units $px1] [rules::units $py1] $index
            incr index
        }
    }
    gds write [file join $out $name.gds]
}

set failed 0
foreach name $only {
    if {[catch {build_cell $name [dict get $testcells $name] $out} message]} {
        puts stderr "build: $name: $message"
        set failed 1
    } else {
        puts "build: $name written"
    }
}
exit $failed
