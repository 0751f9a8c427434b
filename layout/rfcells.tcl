# ------------------------------------------------------------------------
# rfcells.tcl : Magic generators of the rfcells RF layout library
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rules.tcl]

namespace eval rfcells {
    namespace export nfet nfet_pair guard_ring pfet pfet_mirror via_stack res_array mim_cap finger_max \
        finger_geometry finger_wiring

    # metal 2 drain bars above the row of each transistor generator
    variable drain_bars {nfet 1 pfet 1 nfet_pair 2 pfet_mirror 2}

    # wiring table of the transistor rows, written by layout/wiring_table.tcl
    variable wiring_table [file join [file dirname [file normalize [info script]]] row_wiring.tsv]
    variable wiring_cache [dict create]
}

# ========================================================================
# Drawing helpers
# ========================================================================
# Coordinates are Magic internal units (0.005 um) from here on.

proc rfcells::u {um} {
    return [rules::units $um]
}

proc rfcells::r {name} {
    return [rules::du $name]
}

proc rfcells::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rfcells: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc rfcells::pin {name layer x0 y0 x1 y1 index} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    select clear
    select area label
    magic::port make $index
    select clear
}

# half of a length, kept on the grid
proc rfcells::half {length} {
    return [expr {$length / 2}]
}

# ========================================================================
# Parameter checks
# ========================================================================
# Every check runs before a cell is made, so a bad call leaves nothing.

proc rfcells::need {generator params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$generator: parameter $key is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "$generator: parameter $key is not known"
        }
    }
}

proc rfcells::check_number {generator key value lo hi} {
    if {![string is double -strict $value]} {
        error "$generator: parameter $key = '$value' is not a number"
    }
    set grid [rules::get grid]
    if {abs($value / $grid - round($value / $grid)) > 1e-6} {
        error "$generator: parameter $key = $value is off the $grid um grid"
    }

    # compared on the grid, so sums of rule values carry no rounding
    if {[rules::units $value] < [rules::units $lo]} {
        error "$generator: parameter $key = $value is below the minimum [format %g $lo] um"
    }
    if {[rules::units $value] > [rules::units $hi]} {
        error "$generator: parameter $key = $value is above the maximum [format %g $hi] um"
    }
}

proc rfcells::check_count {generator key value lo} {
    if {![string is integer -strict $value]} {
        error "$generator: parameter $key = '$value' is not an integer"
    }
    if {$value < $lo} {
        error "$generator: parameter $key = $value is below the minimum $lo"
    }
}

proc rfcells::check_device {generator key value kind} {
    if {![info exists rules::device($value)] ||
        [dict get $rules::device($value) kind] ne $kind} {
        error "$generator: parameter $key = '$value' is not a known ${kind}-channel device"
    }
    return $rules::device($value)
}

# The widest finger is the latch-up limit of the generator's row, or with
# limit "model" the device's own bin limit, which finger_geometry allows.
proc rfcells::check_fet {generator params kind {limit reach}} {
    set limits [check_device $generator device [dict get $params device] $kind]
    if {$limit eq "model"} {
        set wmax [dict get $limits wmax]
    } else {
        set wmax [finger_max $generator [dict get $params device]]
    }
    check_number $generator w [dict get $params w] [dict get $limits wmin] $wmax
    check_number $generator l [dict get $params l] \
        [dict get $limits lmin] [dict get $limits lmax]
    return $limits
}

proc rfcells::check_net {generator key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$generator: parameter $key = '$value' is not a net name"
    }
}

# A spacing that the drawing plan derives must meet its rule; a rule
# value changed in rules.tcl then stops the generator instead of drawing
# an illegal layout.
proc rfcells::assure {what units rule} {
    if {$units < [r $rule]} {
        error "rfcells: $what is [rules::um $units] um, below $rule of [rules::get $rule] um"
    }
}

# Draws script into a new cell, which is deleted again if drawing fails,
# so a failed call leaves nothing behind.
proc rfcells::guarded {name script} {
    new_cell $name
    if {[catch {uplevel 1 $script} message options]} {
        cellname delete $name -noprompt
        return -options $options $message
    }
}

proc rfcells::new_cell {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "rfcells: '$name' is not a cell name"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "rfcells: cell $name exists already"
    }
    load $name -silent
    select top cell
    edit
    snap internal
}

# ========================================================================
# Latch-up reach
# ========================================================================
# LU.2 and LU.3 bound the distance from a diffusion to the centre of a tap
# contact. The bound is strict, so the reach is one grid step short of it,
# and it is counted from the contact's edge, as Magic grows the contacts.

proc rfcells::tap_reach {} {
    return [expr {[r lu.tap.dist] - [r licon.size] / 2 - 1}]
}

# from a ring's inner box out to the inner edge of its contacts
proc rfcells::ring_inset {} {
    return [r licon.diff.encl1]
}

# Farthest that a point of a diffusion box lies from the contacts of a
# ring around the inner box. The contacts run along every side, so each
# point's nearest contact lies straight across in x or in y.
proc rfcells::reach_needed {diffusion inner} {
    set inset [ring_inset]
    set far {}
    foreach low {0 1} {
        set high [expr {$low + 2}]
        set c0 [expr {[lindex $inner $low] - $inset}]
        set c1 [expr {[lindex $inner $high] + $inset}]
        set t [expr {min(max(($c0 + $c1) / 2.0, [lindex $diffusion $low]), [lindex $diffusion $high])}]
        lappend far [expr {min($t - $c0, $c1 - $t)}]
    }
    return [expr {min([lindex $far 0], [lindex $far 1])}]
}

# Stops when a diffusion box lies beyond latch-up reach of the contacts
# of a ring around the inner box, both in internal units. A caller that
# draws a ring farther out than ring_box's least clearance, or around
# several devices, checks each device with it.
proc rfcells::check_reach {diffusion inner} {
    set far [reach_needed $diffusion $inner]
    if {$far > [tap_reach]} {
        error "rfcells: a diffusion lies [format %g [expr {$far * [rules::get grid]}]] um from the ring's contacts, beyond the latch-up reach of [rules::um [tap_reach]] um"
    }
}

# Widest finger of a row in a ring at the least clearance. The ring's
# contacts run the whole length of the row above and below it, so the
# limit holds for any number of fingers. The farthest point lies half-way
# up a finger, and the bars and straps beyond the strip count against it.
proc rfcells::reach_width {kind drains} {
    set levels [row_levels $kind 0 $drains]
    set ring   [expr {[r tap.diff.space] + [ring_inset]}]
    set below  [expr {$ring - [dict get $levels source_bar_bottom]}]
    set above  [expr {$ring + [dict get $levels top]}]
    return [expr {2 * [tap_reach] - $below - $above}]
}

# widest finger, in um, that a transistor generator draws for a device
proc rfcells::finger_max {generator device} {
    variable drain_bars
    set limits $rules::device($device)
    set reach [reach_width [dict get $limits kind] [dict get $drain_bars $generator]]
    return [rules::um [expr {min([rules::units [dict get $limits wmax]], $reach)}]]
}

# ========================================================================
# Finger row
# ========================================================================
# A row is one diffusion strip with poly fingers across it. Each finger
# names its gate net, or is a dummy; each source or drain region names
# its net. Gate nets are strapped in poly and li below the strip, above
# it, or on both sides, and brought to a metal 1 pad on a li spine at the
# left or right end. Sources go down to one metal 2 bar and each drain
# net up to a metal 2 bar of its own. Dummy gates are strapped below the
# gate straps and joined to the source bar.

proc rfcells::draw_row {spec} {
    set device   [dict get $spec device]
    set w        [u [dict get $spec w]]
    set l        [u [dict get $spec l]]
    set fingers  [dict get $spec fingers]
    set regions  [dict get $spec regions]
    set gates    [dict get $spec gates]
    set source   [dict get $spec source]
    set drains   [dict get $spec drains]
    set layer    [dict get $rules::device($device) layer]
    set kind     [dict get $rules::device($device) kind]
    set diff     [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diffc    [expr {$kind eq "n" ? "ndc" : "pdc"}]

    set count [llength $fingers]
    if {[llength $regions] != $count + 1} {
        error "rfcells: a row of $count fingers needs [expr {$count + 1}] regions"
    }

    # ---------------------------------------------------------- x plan
    set contact  [r licon.size]
    set gap      [r licon.gate.space]
    lassign [region_widths] sd outer
    set pitch    [expr {$l + $sd}]
    set length   [expr {2 * $outer + $count * $pitch - $sd}]
    set column   [r via.drawn]

    set finger_x {}
    for {set i 0} {$i < $count} {incr i} {
        lappend finger_x [expr {$outer + $i * $pitch}]
    }
    set center_x {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend center_x [expr {$outer + $k * $pitch - $gap - $contact / 2}]
    }

    # ---------------------------------------------------------- y plan
    set encl1     [r licon.diff.encl1]
    set polyencl1 [r licon.poly.encl1]
    set levels    [row_levels $kind $w [llength $drains]]
    dict with levels {}

    # ---------------------------------------------------------- plan checks
    assure "finger width" $w diff.width
    assure "gate length" $l poly.width
    assure "column spacing" [expr {$pitch - $column}] met1.space
    assure "strap to diffusion" [expr {$pc_space - $polyencl1}] poly.diff.space
    assure "li strap to li column" [expr {$pc_space + $encl1 - [r li.licon.encl1]}] li.space
    assure "li strap width" $contact li.width
    assure "source bar height" $bar_height met2.width
    assure "drain bar spacing" [r met2.space] met2.space

    # ---------------------------------------------------------- diffusion and gates
    rect $diff 0 0 $length $w
    foreach x $finger_x {
        rect $layer $x 0 [expr {$x + $l}] $w
    }

    # ---------------------------------------------------------- source and drain contacts
    set half_column [half $column]
    for {set k 0} {$k <= $count} {incr k} {
        set cx [lindex $center_x $k]
        set x0 [expr {$cx - $contact / 2}]
        set x1 [expr {$x0 + $contact}]
        rect $diffc $x0 $encl1 $x1 [expr {$w - $encl1}]
        rect li   $x0 [expr {$encl1 - [r li.licon.encl1]}] $x1 [expr {$w - $encl1 + [r li.licon.encl1]}]
        rect mcon $x0 $encl1 $x1 [expr {$w - $encl1}]
        set net [lindex $regions $k]
        set cx0 [expr {$cx - $half_column}]
        set cx1 [expr {$cx0 + $column}]
        if {$net eq $source} {
            rect m1 $cx0 $source_bar_bottom $cx1 $w
            rect via1 $cx0 [expr {$source_bar_bottom + $via_inset}] $cx1 [expr {$source_bar_top - $via_inset}]
        } else {
            set level [lsearch -exact $drains $net]
            if {$level < 0} {
                error "rfcells: region net $net is neither the source nor a drain"
            }
            set bar0 [expr {$drain_bar_bottom + $level * ($bar_height + [r met2.space])}]
            set bar1 [expr {$bar0 + $bar_height}]
            rect m1 $cx0 0 $cx1 $bar1
            rect via1 $cx0 [expr {$bar0 + $via_inset}] $cx1 [expr {$bar1 - $via_inset}]
        }
    }

    # ---------------------------------------------------------- metal 2 bars
    set ports [dict create]
    set mx0 [expr {[lindex $center_x 0] - $half_column}]
    set mx1 [expr {[lindex $center_x end] + $half_column}]
    rect m2 $mx0 $source_bar_bottom $mx1 $source_bar_top
    dict set ports $source [list metal2 $mx0 $source_bar_bottom $mx1 $source_bar_top]
    set level 0
    foreach net $drains {
        set bar0 [expr {$drain_bar_bottom + $level * ($bar_height + [r met2.space])}]
        set bar1 [expr {$bar0 + $bar_height}]
        rect m2 $mx0 $bar0 $mx1 $bar1
        dict set ports $net [list metal2 $mx0 $bar0 $mx1 $bar1]
        incr level
    }

    # ---------------------------------------------------------- finger groups
    # A group is a run of neighbouring fingers on one gate net.
    set groups {}
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $fingers $i] ne [lindex $fingers $start]} {
            lappend groups [list [lindex $fingers $start] $start [expr {$i - 1}]]
            set start $i
        }
    }

    # ---------------------------------------------------------- poly
    set bar_min [expr {$contact + 2 * [r licon.poly.encl]}]
    set endcap  [r poly.endcap]
    set straps  [dict create]
    foreach group $groups {
        lassign $group net first last
        set x0 [lindex $finger_x $first]
        set x1 [expr {[lindex $finger_x $last] + $l}]
        set ext [expr {max(0, ($bar_min - ($x1 - $x0) + 1) / 2)}]
        assure "gate strap to next finger" [expr {$sd - $ext}] poly.space
        set bx0 [expr {$x0 - $ext}]
        set bx1 [expr {$x1 + $ext}]
        if {$net eq "dummy"} {
            set sides bottom_dummy
        } else {
            set sides [dict get $gates $net side]
        }
        set y0 [expr {-$endcap}]
        set y1 [expr {$w + $endcap}]
        if {$sides in {bottom both}} { set y0 $strap_bottom }
        if {$sides in {top both}}    { set y1 $strap_top }
        if {$sides eq "bottom_dummy"} { set y0 $dummy_bottom }
        for {set i $first} {$i <= $last} {incr i} {
            set fx [lindex $finger_x $i]
            rect poly $fx $y0 [expr {$fx + $l}] 0
            rect poly $fx $w [expr {$fx + $l}] $y1
        }
        set px0 [expr {$bx0 + [r licon.poly.encl]}]
        set px1 [expr {$bx1 - [r licon.poly.encl]}]
        if {$sides eq "bottom_dummy"} {
            rect poly $bx0 $dummy_bottom $bx1 $dummy_top
            rect pc   $px0 $dummy_pc $px1 [expr {$dummy_pc + $contact}]
            rect li   [expr {$px0 - [r li.licon.encl1]}] $dummy_pc [expr {$px1 + [r li.licon.encl1]}] [expr {$dummy_pc + $contact}]
            rect mcon $px0 $dummy_pc $px1 [expr {$dummy_pc + $contact}]
            set mx0 [expr {$px0 - [r met1.mcon.encl1]}]
            set mx1 [expr {$px1 + [r met1.mcon.encl1]}]
            # the pad reaches the source columns on both sides of the group
            rect m1 $mx0 $source_bar_bottom $mx1 $source_bar_top
            continue
        }
        foreach side {bottom top} {
            if {$sides ni [list $side both]} { continue }
            if {$side eq "bottom"} {
                set py $pc_low
                rect poly $bx0 $strap_bottom $bx1 [expr {$pc_low + $contact + $polyencl1}]
            } else {
                set py $pc_high
                rect poly $bx0 [expr {$pc_high - $polyencl1}] $bx1 $strap_top
            }
            rect pc $px0 $py $px1 [expr {$py + $contact}]
            dict lappend straps $net [list $side [expr {$px0 - [r li.licon.encl1]}] [expr {$px1 + [r li.licon.encl1]}] $py]
        }
    }

    # ---------------------------------------------------------- gate spines and pads
    set pad     [expr {$contact + 2 * [r met1.mcon.encl1]}]
    set spine_gap [expr {[r met1.space] + [r met1.mcon.encl1]}]
    set left_spine  [expr {[lindex $center_x 0] - $half_column - $spine_gap - $contact}]
    set right_spine [expr {[lindex $center_x end] + $half_column + $spine_gap}]
    set xmin [expr {min(0, $mx0)}]
    set xmax [expr {max($length, $mx1)}]
    dict for {net gate} $gates {
        set end [dict get $gate end]
        set sx0 [expr {$end eq "left" ? $left_spine : $right_spine}]
        set sx1 [expr {$sx0 + $contact}]
        set ylo [expr {$w / 2}]
        set yhi [expr {$w / 2}]
        foreach strap [dict get $straps $net] {
            lassign $strap side lx0 lx1 py
            set lx0 [expr {min($lx0, $sx0)}]
            set lx1 [expr {max($lx1, $sx1)}]
            rect li $lx0 $py $lx1 [expr {$py + $contact}]
            set ylo [expr {min($ylo, $py)}]
            set yhi [expr {max($yhi, $py + $contact)}]
        }
        rect li $sx0 $ylo $sx1 $yhi
        set my0 [expr {$w / 2 - $contact / 2}]
        rect mcon $sx0 $my0 $sx1 [expr {$my0 + $contact}]
        set px0 [expr {$sx0 - [r met1.mcon.encl1]}]
        set py0 [expr {$my0 - [r met1.mcon.encl1]}]
        rect m1 $px0 $py0 [expr {$px0 + $pad}] [expr {$py0 + $pad}]
        dict set ports $net [list metal1 $px0 $py0 [expr {$px0 + $pad}] [expr {$py0 + $pad}]]
        set xmin [expr {min($xmin, $px0)}]
        set xmax [expr {max($xmax, $px0 + $pad)}]
    }

    return [dict create bbox [list $xmin $source_bar_bottom $xmax $top] ports $ports \
        diffusion [list 0 0 $length $w]]
}

# Widths of a source or drain region between two fingers and at an end of
# the strip, in internal units. Each holds one contact column.
proc rfcells::region_widths {} {
    set contact [r licon.size]
    set gap     [r licon.gate.space]
    set sd      [expr {$contact + 2 * $gap}]
    set outer   [expr {max([r diff.gate.ext], $gap + $contact + [r licon.diff.encl])}]
    return [list $sd $outer]
}

# Heights of a row's straps, contacts and metal 2 bars, from the bottom
# edge of its diffusion, for a finger width w and a number of drain bars.
# top is the upper edge of the highest drain bar.
proc rfcells::row_levels {kind w drains} {
    set contact   [r licon.size]
    set polyencl1 [r licon.poly.encl1]
    set column    [r via.drawn]

    set pc_space     [r [expr {$kind eq "n" ? "licon.poly.diff" : "licon.poly.pdiff"}]]
    set pc_low       [expr {-$pc_space - $contact}]
    set pc_high      [expr {$w + $pc_space}]
    set strap_bottom [expr {$pc_low - $polyencl1}]
    set strap_top    [expr {$pc_high + $contact + $polyencl1}]
    set dummy_top    [expr {$strap_bottom - [r poly.space]}]
    set dummy_pc     [expr {$dummy_top - $polyencl1 - $contact}]
    set dummy_bottom [expr {$dummy_pc - $polyencl1}]

    set via_inset    [expr {max([r met1.via.encl1] - [r met1.via.encl], [r met2.via.encl1] - [r met2.via.encl])}]
    set bar_height   [expr {$column + 2 * $via_inset}]
    set source_bar_top    [expr {$dummy_pc + $contact + [r met1.mcon.encl1]}]
    set source_bar_bottom [expr {$source_bar_top - $bar_height}]
    set drain_bar_bottom  [expr {$w - $source_bar_top}]
    set top [expr {$drain_bar_bottom + $drains * $bar_height + ($drains - 1) * [r met2.space]}]

    set levels [dict create]
    foreach key {pc_space pc_low pc_high strap_bottom strap_top dummy_top dummy_pc
                 dummy_bottom via_inset bar_height source_bar_top source_bar_bottom
                 drain_bar_bottom top} {
        dict set levels $key [set $key]
    }
    return $levels
}

# ========================================================================
# Generators
# ========================================================================

proc rfcells::label_ports {result order} {
    set index 1
    foreach net $order {
        lassign [dict get $result ports $net] layer x0 y0 x1 y1
        pin $net $layer $x0 $y0 $x1 $y1 $index
        incr index
    }
}

# result in um, for callers that place and route
proc rfcells::to_um {result} {
    set out [dict create bbox [lmap v [dict get $result bbox] {rules::um $v}]]
    if {[dict exists $result diffusion]} {
        dict set out diffusion [lmap v [dict get $result diffusion] {rules::um $v}]
    }
    dict for {net shape} [dict get $result ports] {
        set layer [lindex $shape 0]
        dict set out ports $net [concat $layer [lmap v [lrange $shape 1 end] {rules::um $v}]]
    }
    return $out
}

proc rfcells::dummy_ends {dummies} {
    return [lrepeat $dummies dummy]
}

# fingers and regions of two-finger units around their drains, each unit
# named by a letter in order, with a shared source between units
proc rfcells::unit_row {order dummies} {
    set fingers [dummy_ends $dummies]
    set regions [lrepeat [expr {$dummies + 1}] S]
    foreach unit $order {
        lappend fingers G$unit G$unit
        lappend regions D$unit S
    }
    lappend fingers {*}[dummy_ends $dummies]
    lappend regions {*}[lrepeat $dummies S]
    return [list $fingers $regions]
}

# fingers and regions of one device, sources outermost
proc rfcells::single_row {nf dummies} {
    set fingers [concat [dummy_ends $dummies] [lrepeat $nf G] [dummy_ends $dummies]]
    set regions [lrepeat [expr {$dummies + 1}] S]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend regions [expr {$i % 2 ? "D" : "S"}]
    }
    lappend regions {*}[lrepeat $dummies [lindex $regions end]]
    return [list $fingers $regions]
}

# ------------------------------------------------------------------------
# row plans of the transistor generators
# ------------------------------------------------------------------------
# The generators draw this plan and finger_geometry reads it, so the
# drawing and the netlist geometry follow the same checks and rows.
# limit "model" lets the finger be as wide as the device's bin allows.
proc rfcells::row_plan {generator params {limit reach}} {
    set well {}
    switch -- $generator {
        nfet {
            need nfet $params {device w l nf dummies}
            lassign [single_plan nfet $params n $limit] fingers regions
            set gates {G {side both end left}}
            set drains {D}
            set ports {D G S}
        }
        pfet {
            need pfet $params {device w l nf dummies well}
            lassign [single_plan pfet $params p $limit] fingers regions
            set well [dict get $params well]
            check_net pfet well $well
            if {$well in {D G S}} {
                error "pfet: parameter well = '$well' names a device terminal"
            }
            set gates {G {side both end left}}
            set drains {D}
            set ports {D G S}
        }
        nfet_pair {
            need nfet_pair $params {device w l nf dummies pattern}
            lassign [pair_plan $params $limit] fingers regions
            set gates {GA {side bottom end left} GB {side top end right}}
            set drains {DA DB}
            set ports {DA GA DB GB S}
        }
        pfet_mirror {
            need pfet_mirror $params {device w l nf ratio dummies well}
            lassign [mirror_plan $params $limit] fingers regions well
            set gates {GR {side bottom end left} GO {side top end right}}
            set drains {DR DO}
            set ports {DR GR DO GO S}
        }
        default {
            error "rfcells: generator '$generator' is not nfet, nfet_pair, pfet or pfet_mirror"
        }
    }
    return [dict create \
        device  [dict get $params device] \
        w       [dict get $params w] \
        l       [dict get $params l] \
        fingers $fingers \
        regions $regions \
        gates   $gates \
        source  S \
        drains  $drains \
        ports   $ports \
        well    $well]
}

# checks of a one-device row, and its fingers and regions
proc rfcells::single_plan {generator params kind limit} {
    check_fet $generator $params $kind $limit
    check_count $generator nf [dict get $params nf] 1
    check_count $generator dummies [dict get $params dummies] 0
    set nf      [dict get $params nf]
    set dummies [dict get $params dummies]

    # A dummy beside a drain would be a live device between drain and
    # source, so dummies need sources at both ends.
    if {$dummies > 0 && $nf % 2} {
        error "$generator: parameter nf = $nf must be even when dummies are drawn"
    }
    return [single_row $nf $dummies]
}

# A unit is two fingers of one device around its drain. Units follow
# the pattern AB (interdigitated) or ABBA (common centroid).
proc rfcells::pair_plan {params limit} {
    check_fet nfet_pair $params n $limit
    check_count nfet_pair nf [dict get $params nf] 2
    check_count nfet_pair dummies [dict get $params dummies] 0

    set nf      [dict get $params nf]
    set pattern [dict get $params pattern]
    switch -- $pattern {
        interdigitated {
            if {$nf % 2} {
                error "nfet_pair: parameter nf = $nf must be even for the interdigitated pattern"
            }
            set order [lrepeat [expr {$nf / 2}] A B]
        }
        common_centroid {
            if {$nf % 4} {
                error "nfet_pair: parameter nf = $nf must be a multiple of 4 for the common-centroid pattern"
            }
            set order [lrepeat [expr {$nf / 4}] A B B A]
        }
        default {
            error "nfet_pair: parameter pattern = '$pattern' is not interdigitated or common_centroid"
        }
    }
    return [unit_row $order [dict get $params dummies]]
}

# nf counts the reference fingers and the output has ratio times as many.
# Reference units are spread evenly among the output units.
proc rfcells::mirror_plan {params limit} {
    check_fet pfet_mirror $params p $limit
    if {[dict get $params device] ne "pfet_01v8_lvt"} {
        error "pfet_mirror: parameter device = '[dict get $params device]' is not pfet_01v8_lvt"
    }
    check_count pfet_mirror nf [dict get $params nf] 2
    check_count pfet_mirror ratio [dict get $params ratio] 1
    check_count pfet_mirror dummies [dict get $params dummies] 0
    set well [dict get $params well]
    check_net pfet_mirror well $well
    if {$well in {DR GR DO GO S}} {
        error "pfet_mirror: parameter well = '$well' names a device terminal"
    }
    set nf [dict get $params nf]
    if {$nf % 2} {
        error "pfet_mirror: parameter nf = $nf must be even"
    }

    set reference [expr {$nf / 2}]
    set units [expr {$reference * (1 + [dict get $params ratio])}]
    set order [lrepeat $units O]
    for {set j 0} {$j < $reference} {incr j} {
        lset order [expr {int(($j + 0.5) * $units / $reference)}] R
    }
    return [concat [unit_row $order [dict get $params dummies]] [list $well]]
}

# ------------------------------------------------------------------------
# nfet: one multi-finger device with dummies
# ------------------------------------------------------------------------
proc rfcells::nfet {name params} {
    set plan [row_plan nfet $params]

    guarded $name {
        set result [draw_row $plan]
        label_ports $result [dict get $plan ports]
    }
    return [to_um $result]
}

# ------------------------------------------------------------------------
# nfet_pair: two matched devices on one strip with a shared source
# ------------------------------------------------------------------------
proc rfcells::nfet_pair {name params} {
    set plan [row_plan nfet_pair $params]

    guarded $name {
        set result [draw_row $plan]
        label_ports $result [dict get $plan ports]
    }
    return [to_um $result]
}

# ========================================================================
# Guard ring
# ========================================================================
# A closed tap ring around an inner box (internal units), drawn into the
# cell being edited. Type p is a p+ tap on the substrate; type n is an n+
# tap in an n-well that also covers the box.

proc rfcells::draw_ring {type net ix0 iy0 ix1 iy1} {
    if {$type eq "p"} {
        set tap psd
        set cut psc
    } else {
        set tap nsd
        set cut nsc
    }
    set contact [r licon.size]
    set side    [ring_inset]
    set along   [expr {max([r licon.tap.encl1], $side + [r li.licon.encl1])}]
    set width   [expr {$contact + 2 * $side}]
    assure "ring width" $width tap.width
    assure "ring hole" [expr {min($ix1 - $ix0, $iy1 - $iy0)}] tap.space
    set ox0 [expr {$ix0 - $width}]
    set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]
    set oy1 [expr {$iy1 + $width}]

    # ---------------------------------------------------------- tap, li and metal 1
    foreach layer [list $tap m1] {
        rect $layer $ox0 $oy0 $ox1 $iy0
        rect $layer $ox0 $iy1 $ox1 $oy1
        rect $layer $ox0 $iy0 $ix0 $iy1
        rect $layer $ix1 $iy0 $ox1 $iy1
    }
    set lx0 [expr {$ox0 + $side}]
    set ly0 [expr {$oy0 + $side}]
    set lx1 [expr {$ox1 - $side}]
    set ly1 [expr {$oy1 - $side}]
    rect li $lx0 $ly0 $lx1 [expr {$ly0 + $contact}]
    rect li $lx0 [expr {$ly1 - $contact}] $lx1 $ly1
    rect li $lx0 $ly0 [expr {$lx0 + $contact}] $ly1
    rect li [expr {$lx1 - $contact}] $ly0 $lx1 $ly1

    # ---------------------------------------------------------- contacts
    # Bottom and top strips run the full length; side strips stop one
    # contact space short of them, so no two strips touch.
    set space [expr {max([r licon.space], [r mcon.space])}]
    foreach layer [list $cut mcon] {
        rect $layer [expr {$ox0 + $along}] $ly0 [expr {$ox1 - $along}] [expr {$ly0 + $contact}]
        rect $layer [expr {$ox0 + $along}] [expr {$ly1 - $contact}] [expr {$ox1 - $along}] $ly1
        set sy0 [expr {$ly0 + $contact + $space}]
        set sy1 [expr {$ly1 - $contact - $space}]
        if {$sy1 - $sy0 >= $contact} {
            rect $layer $lx0 $sy0 [expr {$lx0 + $contact}] $sy1
            rect $layer [expr {$lx1 - $contact}] $sy0 $lx1 $sy1
        }
    }

    # ---------------------------------------------------------- well
    if {$type eq "n"} {
        set encl [r nwell.tap.encl]
        rect nwell [expr {$ox0 - $encl}] [expr {$oy0 - $encl}] [expr {$ox1 + $encl}] [expr {$oy1 + $encl}]
        set ox0 [expr {$ox0 - $encl}]
        set oy0 [expr {$oy0 - $encl}]
        set ox1 [expr {$ox1 + $encl}]
        set oy1 [expr {$oy1 + $encl}]
    }

    return [dict create bbox [list $ox0 $oy0 $ox1 $oy1] \
        ports [dict create $net [list metal1 [expr {$ix0 - $width}] [expr {$iy0 - $width}] [expr {$ix1 + $width}] $iy0]]]
}

# Inner box of a ring around a bounding box, all in internal units, with
# the clearance checked against every rule it must clear.
proc rfcells::ring_box {bbox type clear} {
    assure "ring clearance" $clear tap.diff.space
    if {$clear < [r nsdm.diff.encl] + [r psdm.tap.encl]} {
        error "rfcells: ring clearance leaves no room for the nsdm and psdm edges"
    }
    assure "ring clearance to poly" $clear poly.tap.space
    assure "ring clearance to li" [expr {$clear + [r licon.diff.encl1]}] li.space
    if {$type eq "n"} {
        assure "n-well past p-diffusion" $clear nwell.pdiff.encl
    }
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
}

# ring around a drawn result, clear of every layer in its bounding box
proc rfcells::ring_around {result type net {clear ""}} {
    if {$clear eq ""} {
        set clear [r tap.diff.space]
    }
    set inner [ring_box [dict get $result bbox] $type $clear]
    if {[dict exists $result diffusion]} {
        check_reach [dict get $result diffusion] $inner
    }
    set ring [draw_ring $type $net {*}$inner]
    dict set result bbox [dict get $ring bbox]
    dict set result ports $net [dict get $ring ports $net]
    return $result
}

proc rfcells::check_box {generator key box} {
    if {[llength $box] != 4} {
        error "$generator: parameter $key = '$box' is not four numbers"
    }
    foreach v $box {
        if {![string is double -strict $v]} {
            error "$generator: parameter $key = '$box' is not four numbers"
        }
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$generator: parameter $key = '$box' is empty"
    }
}

# The inner box is the space between the ring's taps, li, contacts and
# metal 1 on opposite sides, and a hole in metal 1 has a least area.
proc rfcells::check_hole {generator key box} {
    lassign $box x0 y0 x1 y1
    set inset [expr {2 * [ring_inset]}]
    set least [rules::um [expr {max([r tap.space], [r met1.space], [r li.space] - $inset,
        [r licon.space] - $inset, [r mcon.space] - $inset)}]]
    foreach size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] side {wide tall} {
        if {[rules::units $size] < [rules::units $least]} {
            error "$generator: parameter $key = '$box' is [format %g $size] um $side, below the minimum [format %g $least] um"
        }
    }
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$area < [rules::get met1.hole.area] - 1e-9} {
        error "$generator: parameter $key = '$box' holds [format %g $area] um2, below the minimum [format %g [rules::get met1.hole.area]] um2"
    }
}

# ------------------------------------------------------------------------
# guard_ring: closed tap ring around an inner box, tied to one net
# ------------------------------------------------------------------------
proc rfcells::guard_ring {name params} {
    need guard_ring $params {type net box}
    set type [dict get $params type]
    if {$type ni {p n}} {
        error "guard_ring: parameter type = '$type' is not p or n"
    }
    set net [dict get $params net]
    check_net guard_ring net $net
    check_box guard_ring box [dict get $params box]
    check_hole guard_ring box [dict get $params box]

    guarded $name {
        set result [draw_ring $type $net {*}[lmap v [dict get $params box] {u $v}]]
        label_ports $result [list $net]
    }
    return [to_um $result]
}

# ------------------------------------------------------------------------
# pfet: one multi-finger device in its own n-well inside an n+ ring
# ------------------------------------------------------------------------
proc rfcells::pfet {name params} {
    return [well_row pfet $name $params]
}

# a pfet row of either generator in its n-well and n+ ring on the well's net
proc rfcells::well_row {generator name params} {
    set plan [row_plan $generator $params]
    set well [dict get $plan well]

    guarded $name {
        set result [draw_row $plan]
        set result [ring_around $result n $well]
        label_ports $result [concat [dict get $plan ports] $well]
    }
    return [to_um $result]
}

# ------------------------------------------------------------------------
# pfet_mirror: reference and output of a current mirror, interdigitated
# ------------------------------------------------------------------------
# The gates are left apart, so a filter can sit between them.
proc rfcells::pfet_mirror {name params} {
    return [well_row pfet_mirror $name $params]
}

# ========================================================================
# Finger geometry and wiring
# ========================================================================
# Both work in plain tclsh. Values are in um, um2 and fF.

# Drain and source geometry of every finger of a transistor row, dummies
# included, from left to right. Each finger is a dictionary of gate,
# drain and source nets, dummy (0 or 1) and ad, as, pd, ps. An end region
# belongs to its one finger; Magic splits a region between two fingers
# into equal halves of its area and of its whole perimeter, the edges
# along the gates included. A dummy's drain is the region on its right.
# The finger may be as wide as the device's bin, past finger_max, because
# the strip's plan does not depend on the latch-up limit.
proc rfcells::finger_geometry {generator params} {
    set plan    [row_plan $generator $params model]
    set fingers [dict get $plan fingers]
    set regions [dict get $plan regions]
    set source  [dict get $plan source]
    set w       [u [dict get $plan w]]
    set count   [llength $fingers]
    lassign [region_widths] sd outer

    # ---------------------------------------------------------- region shares
    set shares {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == 0 || $k == $count} {
            set width $outer
            set share 1
        } else {
            set width $sd
            set share 2
        }
        lappend shares [list [expr {double($width) * $w / $share}] [expr {2.0 * ($width + $w) / $share}]]
    }

    # ---------------------------------------------------------- fingers
    set grid [rules::get grid]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set gate  [lindex $fingers $i]
        set left  [lindex $regions $i]
        set right [lindex $regions [expr {$i + 1}]]
        if {$gate eq "dummy"} {
            set finger [dict create gate $source drain $right source $left dummy 1]
            set drain_side [expr {$i + 1}]
            set source_side $i
        } elseif {$left eq $source && $right ne $source} {
            set finger [dict create gate $gate drain $right source $left dummy 0]
            set drain_side [expr {$i + 1}]
            set source_side $i
        } elseif {$right eq $source && $left ne $source} {
            set finger [dict create gate $gate drain $left source $right dummy 0]
            set drain_side $i
            set source_side [expr {$i + 1}]
        } else {
            error "rfcells: finger $i of the $generator row lies between $left and $right"
        }
        foreach {area perimeter side} [list ad pd $drain_side as ps $source_side] {
            lassign [lindex $shares $side] units_area units_perimeter
            dict set finger $area [format %.6g [expr {$units_area * $grid * $grid}]]
            dict set finger $perimeter [format %.6g [expr {$units_perimeter * $grid}]]
        }
        lappend result $finger
    }
    return $result
}

# Wiring capacitance of each terminal of a transistor row, from the table
# that layout/wiring_table.tcl extracts, as a dictionary of terminal to
# {row fF finger fF}. row is the whole row's and finger is row over the
# active fingers on that terminal (the reference or output fingers for a
# mirror's gates and drains, both devices for a pair's source). Each value
# is the terminal's capacitance to every other net of the row (the other
# terminals, the ring, the well and the substrate), which a model takes as
# AC ground; the diffusion is not in it, because it is in ad, as, pd, ps.
#
# A row's capacitance is fixed + finger x nf, or for a mirror fixed +
# output x output fingers. Each coefficient is interpolated bilinearly in
# w and l between the four table points around the row, for the row's
# generator, device, dummies and variant (odd or even nf, the pair's
# pattern, or the mirror's nf). A row outside the table's range of w or l
# is an error, never an extrapolation. Rows wider than finger_max are
# refused as the generator refuses them.
proc rfcells::finger_wiring {generator params {table ""}} {
    variable wiring_table
    if {$table eq ""} {
        set table $wiring_table
    }
    set plan [row_plan $generator $params]
    set nf      [dict get $params nf]
    set dummies [dict get $params dummies]
    switch -- $generator {
        nfet - pfet {
            set variant [expr {$nf % 2 ? "odd" : "even"}]
            set counts  [list $nf 0]
            set per     [dict create D $nf G $nf S $nf]
        }
        nfet_pair {
            set variant [dict get $params pattern]
            set counts  [list $nf 0]
            set per     [dict create DA $nf GA $nf DB $nf GB $nf S [expr {2 * $nf}]]
        }
        pfet_mirror {
            set variant nf$nf
            set output  [expr {$nf * [dict get $params ratio]}]
            set counts  [list $nf $output]
            set per     [dict create DR $nf GR $nf DO $output GO $output S [expr {$nf + $output}]]
        }
    }
    set key [list $generator [dict get $params device] $dummies $variant]
    set rows [wiring_rows $table]
    if {![dict exists $rows $key]} {
        error "finger_wiring: table $table has no rows for $generator [dict get $params device] with $dummies dummies ($variant)"
    }
    set grid [dict get $rows $key]

    # ---------------------------------------------------------- bracketing points
    set corners {}
    foreach axis {w l} {
        set value  [dict get $params $axis]
        set points [dict get $grid $axis]
        if {$value < [lindex $points 0] - 1e-9 || $value > [lindex $points end] + 1e-9} {
            error "finger_wiring: $axis = $value um lies outside the table's range [lindex $points 0] to [lindex $points end] um for $generator [dict get $params device]"
        }
        set upper 1
        while {$upper < [llength $points] - 1 && [lindex $points $upper] < $value - 1e-9} {
            incr upper
        }
        set low  [lindex $points [expr {$upper - 1}]]
        set high [lindex $points $upper]
        lappend corners [list $low $high [expr {double($value - $low) / ($high - $low)}]]
    }
    lassign $corners wc lc
    lassign $wc w0 w1 tw
    lassign $lc l0 l1 tl

    # ---------------------------------------------------------- interpolation
    set result [dict create]
    foreach terminal [dict get $plan ports] {
        set row 0.0
        foreach coefficient {0 1 2} factor [concat 1 $counts] {
            set c00 [lindex [dict get $grid values [list $w0 $l0 $terminal]] $coefficient]
            set c01 [lindex [dict get $grid values [list $w0 $l1 $terminal]] $coefficient]
            set c10 [lindex [dict get $grid values [list $w1 $l0 $terminal]] $coefficient]
            set c11 [lindex [dict get $grid values [list $w1 $l1 $terminal]] $coefficient]
            set c [expr {(1 - $tw) * ((1 - $tl) * $c00 + $tl * $c01) + $tw * ((1 - $tl) * $c10 + $tl * $c11)}]
            set row [expr {$row + $c * $factor}]
        }
        dict set result $terminal [dict create \
            row    [format %.4g $row] \
            finger [format %.4g [expr {$row / [dict get $per $terminal]}]]]
    }
    return $result
}

# The table, read once per file, as a dictionary of {generator device
# dummies variant} to its w points, l points and values, the latter keyed
# by {w l terminal} and holding fixed, finger and output in fF. Every
# grid must be complete.
proc rfcells::wiring_rows {table} {
    variable wiring_cache
    if {[dict exists $wiring_cache $table]} {
        return [dict get $wiring_cache $table]
    }
    if {[catch {open $table r} file]} {
        error "finger_wiring: the wiring table $table cannot be read"
    }
    set text [read $file]
    close $file

    set columns {generator device dummies variant w l terminal fixed_ff finger_ff output_ff}
    set header {}
    set values [dict create]
    set points [dict create]
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            if {$fields ne $columns} {
                error "finger_wiring: the wiring table $table has no header line of [join $columns {, }]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "finger_wiring: line $number of the wiring table $table has [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields generator device dummies variant w l terminal fixed finger output
        foreach value [list $w $l $fixed $finger $output] {
            if {![string is double -strict $value]} {
                error "finger_wiring: line $number of the wiring table $table holds '$value' where a number belongs"
            }
        }
        if {![string is integer -strict $dummies]} {
            error "finger_wiring: line $number of the wiring table $table holds '$dummies' where the dummies belong"
        }
        set key [list $generator $device $dummies $variant]
        set point [list [format %g $w] [format %g $l] $terminal]
        dict set values $key $point [list $fixed $finger $output]
        dict lappend points $key $point
    }
    if {$header eq ""} {
        error "finger_wiring: the wiring table $table holds no rows"
    }

    # ---------------------------------------------------------- complete grids
    dict for {key grid} $values {
        set ws {}
        set ls {}
        set terminals {}
        foreach point [dict get $points $key] {
            lassign $point w l terminal
            lappend ws $w
            lappend ls $l
            lappend terminals $terminal
        }
        set ws [lsort -real -unique $ws]
        set ls [lsort -real -unique $ls]
        set terminals [lsort -unique $terminals]
        if {[llength $ws] < 2 || [llength $ls] < 2} {
            error "finger_wiring: the wiring table $table has fewer than two w or l points for [join $key]"
        }
        foreach w $ws {
            foreach l $ls {
                foreach terminal $terminals {
                    if {![dict exists $grid [list $w $l $terminal]]} {
                        error "finger_wiring: the wiring table $table lacks w $w l $l $terminal for [join $key]"
                    }
                }
            }
        }
        dict set rows $key [dict create w $ws l $ls values $grid]
    }
    dict set wiring_cache $table $rows
    return $rows
}

# ------------------------------------------------------------------------
# via_stack: one rectangle on every layer from bottom to top, joined
# ------------------------------------------------------------------------
proc rfcells::via_stack {name params} {
    need via_stack $params {bottom top w h net}
    set layers {li met1 met2 met3 met4 met5}
    set paint  {li m1 m2 m3 m4 m5}
    set vias   {mcon via1 via2 via3 via4}
    set drawn  {mcon.size via.drawn via2.drawn via3.drawn via4.drawn}
    set encl   {mcon.stack.encl via.stack.encl via2.stack.encl via3.stack.encl via4.stack.encl}
    set bottom [lsearch -exact $layers [dict get $params bottom]]
    set top    [lsearch -exact $layers [dict get $params top]]
    if {$bottom < 0 || $bottom == 5} {
        error "via_stack: parameter bottom = '[dict get $params bottom]' is not li, met1, met2, met3 or met4"
    }
    if {$top < 1} {
        error "via_stack: parameter top = '[dict get $params top]' is not met1 to met5"
    }
    if {$top <= $bottom} {
        error "via_stack: parameter top = '[dict get $params top]' is not above bottom = '[dict get $params bottom]'"
    }
    set net [dict get $params net]
    check_net via_stack net $net

    # the least side that every layer and via of the stack allows
    set least 0
    for {set k $bottom} {$k <= $top} {incr k} {
        set metal [lindex $layers $k]
        set least [expr {max($least, [rules::get $metal.width])}]
        if {$k < $top} {
            set least [expr {max($least, [rules::get [lindex $drawn $k]] + 2 * [rules::get [lindex $encl $k]])}]
        }
    }
    foreach key {w h} {
        check_number via_stack $key [dict get $params $key] $least 1000
    }
    set w [dict get $params w]
    set h [dict get $params h]
    for {set k $bottom} {$k <= $top} {incr k} {
        set metal [lindex $layers $k]
        if {$metal eq "li"} { continue }
        set area [rules::get $metal.area]
        if {$w * $h < $area - 1e-9} {
            error "via_stack: parameters w = $w and h = $h give [expr {$w * $h}] um2 of $metal, below the minimum $area um2"
        }
    }

    guarded $name {
        set x1 [u $w]
        set y1 [u $h]
        for {set k $bottom} {$k <= $top} {incr k} {
            rect [lindex $paint $k] 0 0 $x1 $y1
        }
        for {set k $bottom} {$k < $top} {incr k} {
            set inset [r [lindex $encl $k]]
            rect [lindex $vias $k] $inset $inset [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        }
        set result [dict create bbox [list 0 0 $x1 $y1] \
            ports [dict create $net [list [string map {met metal} [lindex $layers $top]] 0 0 $x1 $y1]]]
        label_ports $result [list $net]
    }
    return [to_um $result]
}

# metal 1 from unit from to unit to, over the heads of one band
proc rfcells::strap {from to band pitch uw} {
    lassign $band y0 y1
    rect m1 [expr {$from * $pitch}] $y0 [expr {$to * $pitch + $uw}] $y1
}

# ------------------------------------------------------------------------
# res_array: res_high_po units in a row, in series or in parallel
# ------------------------------------------------------------------------
# Units stand side by side with a contact head at each end. Metal 1
# straps join them: head to head in turn for series, all bottom heads
# and all top heads for parallel. Dummy units at both ends have both
# heads tied to the p+ ring, which is the body net.
proc rfcells::res_array {name params} {
    need res_array $params {w l units connect dummies body}
    set w [dict get $params w]
    set widths [rules::get rpo.widths]
    if {![string is double -strict $w]} {
        error "res_array: parameter w = '$w' is not a number"
    }
    if {[lsearch -real $widths $w] < 0} {
        error "res_array: parameter w = $w is not a res_high_po width ([join $widths {, }] um)"
    }
    check_number res_array l [dict get $params l] [rules::get rpo.lmin] [rules::get rpo.lmax]
    check_count res_array units [dict get $params units] 1
    check_count res_array dummies [dict get $params dummies] 0
    set connect [dict get $params connect]
    if {$connect ni {series parallel}} {
        error "res_array: parameter connect = '$connect' is not series or parallel"
    }
    set body [dict get $params body]
    check_net res_array body $body
    if {$body in {A B}} {
        error "res_array: parameter body = '$body' names a resistor terminal"
    }

    set units   [dict get $params units]
    set dummies [dict get $params dummies]
    set uw      [u $w]
    set body_l  [expr {[u [dict get $params l]] - 2 * [r rpo.l.delta]}]
    set head    [r rpo.head]
    set pitch   [expr {$uw + [r rpo.space]}]
    set inset   [r met1.mcon.encl1]
    set top     [expr {2 * $head + $body_l}]
    set count   [expr {$units + 2 * $dummies}]

    guarded $name {

        # ---------------------------------------------------------- units
        for {set i 0} {$i < $count} {incr i} {
            set x0 [expr {$i * $pitch}]
            set x1 [expr {$x0 + $uw}]
            rect xpc     $x0 0 $x1 $head
            rect xhrpoly $x0 $head $x1 [expr {$head + $body_l}]
            rect xpc     $x0 [expr {$head + $body_l}] $x1 $top
            foreach y0 [list 0 [expr {$head + $body_l}]] {
                set y1 [expr {$y0 + $head}]
                rect m1   $x0 $y0 $x1 $y1
                rect mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
            }
        }

        # ---------------------------------------------------------- straps
        set first $dummies
        set last  [expr {$dummies + $units - 1}]
        set low   [list 0 $head]
        set high  [list [expr {$head + $body_l}] $top]
        if {$connect eq "parallel"} {
            strap $first $last $low $pitch $uw
            strap $first $last $high $pitch $uw
            set a_band $low
            set b_band $high
            set a_unit $first
            set b_unit $first
            set a_to $last
            set b_to $last
        } else {
            for {set i $first} {$i < $last} {incr i} {
                strap $i [expr {$i + 1}] [expr {($i - $first) % 2 ? $low : $high}] $pitch $uw
            }
            set a_band $low
            set a_unit $first
            set a_to $first
            set b_band [expr {($units % 2) ? $high : $low}]
            set b_unit $last
            set b_to $last
        }
        set ports [dict create]
        dict set ports A [list metal1 [expr {$a_unit * $pitch}] [lindex $a_band 0] [expr {$a_to * $pitch + $uw}] [lindex $a_band 1]]
        dict set ports B [list metal1 [expr {$b_unit * $pitch}] [lindex $b_band 0] [expr {$b_to * $pitch + $uw}] [lindex $b_band 1]]

        # ---------------------------------------------------------- dummies
        set dummy_units {}
        for {set i 0} {$i < $dummies} {incr i} {
            lappend dummy_units $i [expr {$count - 1 - $i}]
        }
        foreach i $dummy_units {
            rect m1 [expr {$i * $pitch}] 0 [expr {$i * $pitch + $uw}] $top
        }

        # ---------------------------------------------------------- ring
        set width [expr {$count * $pitch - [r rpo.space]}]
        set result [dict create bbox [list 0 0 $width $top] ports $ports]
        set clear [r rpo.diff.space]
        set result [ring_around $result p $body $clear]
        if {$dummies > 0} {
            rect m1 [expr {-$clear}] 0 [expr {($dummies - 1) * $pitch + $uw}] $head
            rect m1 [expr {$width - ($dummies - 1) * $pitch - $uw}] 0 [expr {$width + $clear}] $head
        }
        label_ports $result [list A B $body]
    }
    return [to_um $result]
}

# ------------------------------------------------------------------------
# mim_cap: cap_mim_m3_1 units in rows and columns, plates joined
# ------------------------------------------------------------------------
# One metal 3 sheet is the bottom plate of every unit, with a tab below
# the array for the BOT port. One metal 4 sheet joins the top plates.
# The array's metal 3 plate, in internal units, with the units' lower
# left corner at the origin. It carries the tab of the bottom-plate port.
proc rfcells::mim_box {params} {
    set uw      [u [dict get $params w]]
    set ul      [u [dict get $params l]]
    set space   [r capm.space]
    set encl    [r met3.capm.encl]
    set width   [expr {[dict get $params columns] * ($uw + $space) - $space}]
    set height  [expr {[dict get $params rows] * ($ul + $space) - $space}]
    set tab     [expr {$encl + [r capm.tab]}]
    return [list [expr {-$encl}] [expr {-$tab}] [expr {$width + $encl}] [expr {$height + $encl}]]
}

# the bottom plate in um, for the sizing model's parasitic estimate
proc rfcells::mim_plate {params} {
    return [lmap value [mim_box $params] {rules::um $value}]
}

proc rfcells::mim_cap {name params} {
    need mim_cap $params {w l rows columns}
    foreach key {w l} {
        check_number mim_cap $key [dict get $params $key] \
            [rules::get capm.unit.min] [rules::get capm.unit.max]
    }
    check_count mim_cap rows [dict get $params rows] 1
    check_count mim_cap columns [dict get $params columns] 1

    set uw      [u [dict get $params w]]
    set ul      [u [dict get $params l]]
    set rows    [dict get $params rows]
    set columns [dict get $params columns]
    set space   [r capm.space]
    set encl    [r met3.capm.encl]
    set inset   [r capm.mimcc.encl]
    set width   [expr {$columns * ($uw + $space) - $space}]
    set height  [expr {$rows * ($ul + $space) - $space}]
    set tab     [expr {$encl + [r capm.tab]}]

    guarded $name {

        # ---------------------------------------------------------- plates
        rect m3 {*}[mim_box $params]
        rect m4 0 0 $width $height
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set x0 [expr {$column * ($uw + $space)}]
                set y0 [expr {$row * ($ul + $space)}]
                rect mimcap $x0 $y0 [expr {$x0 + $uw}] [expr {$y0 + $ul}]
                rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                    [expr {$x0 + $uw - $inset}] [expr {$y0 + $ul - $inset}]
            }
        }

        set result [dict create bbox [list [expr {-$encl}] [expr {-$tab}] [expr {$width + $encl}] [expr {$height + $encl}]] \
            ports [dict create \
                TOP [list metal4 0 0 $width $height] \
                BOT [list metal3 [expr {-$encl}] [expr {-$tab}] [expr {$width + $encl}] [expr {-$encl}]]]]
        label_ports $result {TOP BOT}
    }
    return [to_um $result]
}
