# ------------------------------------------------------------------------
# devices.tcl : schematic device lines of the rfcells generators
# ------------------------------------------------------------------------
# Each NAME_lines procedure gives the ports of one generator's cell and
# its devices as SPICE lines, finger by finger or unit by unit as the
# generator draws them. Dummies are left out, because their terminals are
# all on one net, and every transistor finger carries the drain and source
# area and perimeter of its place in the row.

source [file join [file dirname [file normalize [info script]]] .. layout rfcells.tcl]

proc device_line {index finger bulk params} {
    set model sky130_fd_pr__[dict get $params device]
    set line [list XM$index [dict get $finger drain] [dict get $finger gate] [dict get $finger source] \
        $bulk $model w=[dict get $params w] l=[dict get $params l]]
    foreach key {ad as pd ps} {
        lappend line $key=[dict get $finger $key]
    }
    return [join $line]
}

# the active fingers of a transistor row, left to right, each with the
# drain and source geometry of its place in the row
proc row_lines {generator params bulk} {
    set lines {}
    set index 0
    foreach finger [rfcells::finger_geometry $generator $params] {
        if {[dict get $finger dummy]} {
            continue
        }
        lappend lines [device_line $index $finger $bulk $params]
        incr index
    }
    return [list [dict get [rfcells::row_plan $generator $params model] ports] $lines]
}

proc nfet_lines {params bulk} {
    return [row_lines nfet $params $bulk]
}

proc nfet_pair_lines {params bulk} {
    return [row_lines nfet_pair $params $bulk]
}

proc pfet_lines {params bulk} {
    return [row_lines pfet $params $bulk]
}

# the reference has nf fingers and the output ratio times as many
proc pfet_mirror_lines {params bulk} {
    return [row_lines pfet_mirror $params $bulk]
}

# A listed transistor has one finger and no row of its own yet, so it
# gets the geometry of a one-finger row drawn alone, with an end region
# on each side, until its layout is drawn.
proc listed_geometry {model values bulk} {
    if {![regexp {^([np])fet_} $model -> kind]} {
        return {}
    }
    set params [dict create device $model w [dict get $values w] l [dict get $values l] nf 1 dummies 0]
    if {$kind eq "p"} {
        dict set params well $bulk
    }
    set finger [lindex [rfcells::finger_geometry ${kind}fet $params] 0]
    return [lmap key {ad as pd ps} {string cat $key = [dict get $finger $key]}]
}

# units in a chain A, n1, n2, ... B for series, or all from A to B
proc res_array_lines {params bulk} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get $params w]]]
    set units [dict get $params units]
    set lines {}
    for {set i 0} {$i < $units} {incr i} {
        if {[dict get $params connect] eq "parallel"} {
            set ends {A B}
        } else {
            set ends [list [expr {$i == 0 ? "A" : "n$i"}] [expr {$i == $units - 1 ? "B" : "n[expr {$i + 1}]"}]]
        }
        lappend lines [format "XR%d %s %s %s l=%s" $i [join $ends] $bulk $model [dict get $params l]]
    }
    return [list {A B} $lines]
}

# the top plate comes first
proc mim_cap_lines {params bulk} {
    set lines {}
    set count [expr {[dict get $params rows] * [dict get $params columns]}]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines [format "XC%d TOP BOT sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" $i \
            [dict get $params w] [dict get $params l]]
    }
    return [list {TOP BOT} $lines]
}

# one generator's devices placed in a larger netlist: instance names get
# the prefix, ports go to the nets of the map, inner nodes get the prefix
proc placed_lines {prefix generator params bulk nets} {
    lassign [${generator}_lines $params $bulk] ports lines
    set map [dict create $bulk $bulk]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set placed {}
    foreach line $lines {
        set words [split $line]
        set name [lindex $words 0]
        set out [list "[string index $name 0]${prefix}_[string range $name 1 end]"]
        set nodes [expr {[string match XC* $name] ? 2 : [string match XR* $name] ? 3 : 4}]
        foreach node [lrange $words 1 $nodes] {
            if {[dict exists $map $node]} {
                lappend out [dict get $map $node]
            } else {
                lappend out ${prefix}_$node
            }
        }
        lappend placed [join [concat $out [lrange $words [expr {$nodes + 1}] end]]]
    }
    return $placed
}
