# ------------------------------------------------------------------------
# devices.tcl : schematic device lines of the rfcells generators
# ------------------------------------------------------------------------
# Each NAME_lines procedure gives the ports of one generator's cell and
# its devices as SPICE lines, finger by finger or unit by unit as the
# generator draws them. Dummies are left out, because their terminals are
# all on one net.

proc device_line {index drain gate source bulk params} {
    set model sky130_fd_pr__[dict get $params device]
    return [format "XM%d %s %s %s %s %s w=%s l=%s" $index $drain $gate $source $bulk \
        $model [dict get $params w] [dict get $params l]]
}

# each finger as its own device, the drain and source sides swapped by finger
proc nfet_lines {params bulk} {
    set lines {}
    for {set i 0} {$i < [dict get $params nf]} {incr i} {
        if {$i % 2} {
            lappend lines [device_line $i S G D $bulk $params]
        } else {
            lappend lines [device_line $i D G S $bulk $params]
        }
    }
    return [list {D G S} $lines]
}

proc nfet_pair_lines {params bulk} {
    set lines {}
    set index 0
    foreach side {A B} {
        for {set i 0} {$i < [dict get $params nf]} {incr i} {
            lappend lines [device_line $index D$side G$side S $bulk $params]
            incr index
        }
    }
    return [list {DA GA DB GB S} $lines]
}

proc pfet_lines {params bulk} {
    return [nfet_lines $params $bulk]
}

# the reference has nf fingers and the output ratio times as many
proc pfet_mirror_lines {params bulk} {
    set lines {}
    set nf [dict get $params nf]
    set index 0
    foreach {side count} [list R $nf O [expr {$nf * [dict get $params ratio]}]] {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines [device_line $index D$side G$side S $bulk $params]
            incr index
        }
    }
    return [list {DR GR DO GO S} $lines]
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
