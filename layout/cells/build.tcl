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

    # a generator that draws its own ring, or needs none, makes the cell
    if {![dict exists $spec ring]} {
        rfcells::$generator $name [dict get $spec params]
        gds write [file join $out $name.gds]
        return
    }
    set device [rfcells::$generator ${name}_dev [dict get $spec params]]
    set parts [list ${name}_dev]
    set type [dict get $spec ring type]
    set inner [rfcells::ring_box [lmap v [dict get $device bbox] {rules::units $v}] \
        $type [rules::du tap.diff.space]]

    # A via stack left of the gate pad, joined to it by a metal 1 bridge.
    # It stays clear of the pad's own contact, and of the device and the
    # ring by the spacing that metal wider than 3 um needs.
    set bridge {}
    if {[dict exists $spec gate_stack]} {
        set gate_stack [dict get $spec gate_stack]
        set stack [rfcells::via_stack ${name}_via [dict merge $gate_stack {net G}]]
        lassign [dict get $device ports G] layer px0 py0 px1 py1
        lassign [dict get $stack bbox] sx0 sy0 sx1 sy1
        set gap [expr {[rules::get met1.wide.space] + [rules::get met1.space]}]
        set dx [expr {$px0 - $gap - $sx1}]
        set bridge [list [expr {$sx1 + $dx}] $py0 $px0 $py1]
        set dy [expr {($py0 + $py1) / 2.0 - ($sy0 + $sy1) / 2.0}]
        set dy [expr {round($dy / [rules::get grid]) * [rules::get grid]}]
        lappend parts [list ${name}_via $dx $dy]

        # A stack that starts above metal 1 gets a second stack of the same
        # size under it, from metal 1 up to its bottom layer, so the bridge
        # reaches it.
        set bottom [dict get $gate_stack bottom]
        if {$bottom ni {li met1}} {
            rfcells::via_stack ${name}_join [dict merge $gate_stack \
                [list bottom met1 top $bottom net G]]
            lappend parts [list ${name}_join $dx $dy]
        }
        dict set device ports G [concat [lindex [dict get $stack ports G] 0] \
            [expr {$sx0 + $dx}] [expr {$sy0 + $dy}] [expr {$sx1 + $dx}] [expr {$sy1 + $dy}]]
        set around [rfcells::ring_box [lmap v [list [expr {$sx0 + $dx}] [expr {$sy0 + $dy}] \
            [expr {$sx1 + $dx}] [expr {$sy1 + $dy}]] {rules::units $v}] $type [rules::du met1.wide.space]]
        set inner [list {*}[lmap a [lrange $inner 0 1] b [lrange $around 0 1] {expr {min($a, $b)}}] \
                        {*}[lmap a [lrange $inner 2 3] b [lrange $around 2 3] {expr {max($a, $b)}}]]
    }

    # Ring around the device and its stack. A stack taller than the row
    # pushes the ring past the latch-up reach that the generator's width
    # limit allows for, so the reach is checked again.
    rfcells::check_reach [lmap v [dict get $device diffusion] {rules::units $v}] $inner
    set box [lmap v $inner {rules::um $v}]
    set ring [rfcells::guard_ring ${name}_ring [dict merge [dict get $spec ring] [list box $box]]]

    # top cell with both instances and its own port labels
    rfcells::new_cell $name
    if {$bridge ne ""} {
        rfcells::rect m1 {*}[lmap v $bridge {rules::units $v}]
    }
    lappend parts ${name}_ring
    foreach part $parts {
        lassign $part child dx dy
        if {$dx eq ""} {
            set dx 0
            set dy 0
        }
        box values 0 0 0 0
        getcell $child child 0 0 parent [rules::units $dx] [rules::units $dy]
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
