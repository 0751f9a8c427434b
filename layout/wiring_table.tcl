# ------------------------------------------------------------------------
# wiring_table.tcl : extracts the wiring of library rows into a table
# ------------------------------------------------------------------------
# Run from the project root (make wiring):
#   magic -dnull -noconsole -rcfile ... layout/wiring_table.tcl
# It writes layout/row_wiring.tsv. With WIRING_CHECK set it instead
# extracts the rows of check_rows, which lie between the table's points or
# at other finger counts, and writes build/wiring/check.tsv.

set status 1
set root [pwd]
source [file join $root layout rfcells.tcl]

# ---------------------------------------------------------------- grid
# max stands for the generator's finger_max. The mirror and the nfet show
# the block's M3, M1 and M2 ranges most finely.
set widths  {0.42 1 2 3 4 5 6 8 12 16 20 max}
set lengths {0.15 0.18 0.25 0.35 0.42 0.5 0.58 0.66 0.8 1}
set pair_widths  {0.42 1 2 4 8 16 max}
set pair_lengths {0.15 0.25 0.5 1}

# generator, devices, variants and the finger counts of the rows that fit
# each variant: nf for nfet, pfet and the pair, {nf ratio} for the mirror
set families {
    nfet        {nfet_01v8_lvt nfet_01v8}
                {even {2 12} odd {1 11}}
    pfet        {pfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}
                {even {2 12} odd {1 11}}
    nfet_pair   {nfet_01v8_lvt}
                {interdigitated {2 10} common_centroid {4 12}}
    pfet_mirror {pfet_01v8_lvt}
                {nf2 {{2 4} {2 16}} nf4 {{4 4} {4 16}} nf6 {{6 4} {6 16}} nf8 {{8 4} {8 16}}}
}

# rows between the table's points and at the block's finger counts
set check_rows {
    nfet        {device nfet_01v8_lvt w 4 l 0.15 nf 236 dummies 2}
    nfet        {device nfet_01v8_lvt w 4 l 0.15 nf 48 dummies 2}
    nfet        {device nfet_01v8_lvt w 3.5 l 0.2 nf 16 dummies 2}
    nfet        {device nfet_01v8 w 1.5 l 0.3 nf 3 dummies 0}
    nfet        {device nfet_01v8 w 10 l 0.9 nf 6 dummies 1}
    pfet        {device pfet_01v8_lvt w 5.5 l 0.4 nf 10 dummies 2 well VDDI}
    pfet        {device pfet_01v8_lvt w 4 l 0.66 nf 152 dummies 2 well VDDI}
    pfet        {device pfet_01v8_hvt w 24 l 0.15 nf 36 dummies 1 well VDD}
    pfet        {device pfet_01v8 w 4 l 0.2 nf 8 dummies 0 well VDD}
    nfet_pair   {device nfet_01v8_lvt w 3 l 0.3 nf 8 dummies 2 pattern common_centroid}
    pfet_mirror {device pfet_01v8_lvt w 4 l 0.66 nf 4 ratio 38 dummies 2 well VDDI}
    pfet_mirror {device pfet_01v8_lvt w 2.5 l 0.37 nf 2 ratio 20 dummies 2 well VDDI}
    pfet_mirror {device pfet_01v8_lvt w 7.5 l 0.9 nf 4 ratio 6 dummies 1 well VDDI}
}

# ---------------------------------------------------------------- one row
# Draws the row as the test cells are drawn (an nfet row in a p+ ring at
# the least clearance), writes it to GDS and reads it back flat, because
# Magic gives the values of signoff's pex only after that round trip. It
# extracts as signoff does and returns each terminal's capacitance to
# every other net in fF.
proc extract_row {tag generator params} {
    set device [rfcells::$generator ${tag}_dev $params]
    set parts [list ${tag}_dev]
    if {$generator in {nfet nfet_pair}} {
        set inner [rfcells::ring_box [lmap v [dict get $device bbox] {rules::units $v}] p \
            [rules::du tap.diff.space]]
        rfcells::guard_ring ${tag}_ring [list type p net VSS box [lmap v $inner {rules::um $v}]]
        lappend parts ${tag}_ring
    }
    rfcells::new_cell $tag
    foreach part $parts {
        box values 0 0 0 0
        getcell $part child 0 0 parent 0 0
    }
    gds write $tag.gds
    foreach cell [concat $tag $parts] {
        cellname delete $cell -noprompt
    }

    gds read $tag.gds
    load $tag
    select top cell
    flatten ${tag}_flat
    load ${tag}_flat
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $tag.spice
    foreach cell [concat ${tag}_flat $tag $parts] {
        cellname delete $cell -noprompt
    }

    set file [open $tag.spice r]
    set text [read $file]
    close $file
    file delete $tag.gds $tag.spice ${tag}_flat.ext

    # ---------------------------------------------------------- devices and caps
    set plan [rfcells::row_plan $generator $params]
    set devices [regexp -all -line {^X\S+ } $text]
    if {$devices != [llength [dict get $plan fingers]]} {
        error "$tag: Magic found $devices devices in a row of [llength [dict get $plan fingers]] fingers"
    }
    set totals [dict create]
    foreach terminal [dict get $plan ports] {
        set node ${tag}_dev_0.$terminal
        if {[string first "$node " $text] < 0} {
            error "$tag: Magic's netlist has no node $node"
        }
        dict set totals $node 0.0
    }
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn]?)} $line -> a b value unit]} {
            continue
        }
        set femto [expr {$value * [dict get {a 1e-3 f 1 p 1e3 n 1e6 {} 1e15} $unit]}]
        foreach node [list $a $b] other [list $b $a] {
            if {[dict exists $totals $node] && $other ne $node} {
                dict set totals $node [expr {[dict get $totals $node] + $femto}]
            }
        }
    }
    set result [dict create]
    foreach terminal [dict get $plan ports] {
        dict set result $terminal [dict get $totals ${tag}_dev_0.$terminal]
    }
    return $result
}

# finger counts of a row: fingers (nf) and output fingers
proc row_counts {generator params} {
    if {$generator eq "pfet_mirror"} {
        return [list [dict get $params nf] [expr {[dict get $params nf] * [dict get $params ratio]}]]
    }
    return [list [dict get $params nf] 0]
}

proc row_params {generator device w l dummies variant count} {
    set params [dict create device $device w $w l $l]
    switch -- $generator {
        nfet      { dict set params nf $count }
        pfet      { dict set params nf $count }
        nfet_pair { dict set params nf $count }
        pfet_mirror {
            dict set params nf [lindex $count 0]
            dict set params ratio [lindex $count 1]
        }
    }
    dict set params dummies $dummies
    switch -- $generator {
        pfet        { dict set params well VDDI }
        nfet_pair   { dict set params pattern $variant }
        pfet_mirror { dict set params well VDDI }
    }
    return $params
}

# Coefficients fixed, finger and output of each terminal from rows at two
# finger counts. A mirror's reference count is a variant of its own,
# because its gate strap runs from the end of the row to the farthest
# reference unit, so its rows differ in output fingers only.
proc fit {generator rows} {
    lassign $rows first second
    lassign $first n1 m1 values1
    lassign $second n2 m2 values2
    set result [dict create]
    dict for {terminal value1} $values1 {
        set value2 [dict get $values2 $terminal]
        if {$generator eq "pfet_mirror"} {
            set output [expr {($value2 - $value1) / ($m2 - $m1)}]
            dict set result $terminal [list [expr {$value1 - $output * $m1}] 0 $output]
        } else {
            set finger [expr {($value2 - $value1) / ($n2 - $n1)}]
            dict set result $terminal [list [expr {$value1 - $finger * $n1}] $finger 0]
        }
    }
    return $result
}

# ---------------------------------------------------------------- table
proc write_table {path families widths lengths pair_widths pair_lengths} {
    set lines {}
    set tag 0
    foreach {generator devices variants} $families {
        foreach device $devices {
            set lmin [dict get $rules::device($device) lmin]
            set ws [expr {$generator eq "nfet_pair" ? $pair_widths : $widths}]
            set ls [expr {$generator eq "nfet_pair" ? $pair_lengths : $lengths}]
            set ws [lmap w $ws {expr {$w eq "max" ? [rfcells::finger_max $generator $device] : $w}}]
            set ls [lmap l $ls {if {$l < $lmin - 1e-9} continue; set l}]
            foreach {variant counts} $variants {
                set dummy_counts [expr {$variant eq "odd" ? {0} : {0 1 2}}]
                foreach dummies $dummy_counts {
                    foreach w $ws {
                        foreach l $ls {
                            set rows {}
                            foreach count $counts {
                                set params [row_params $generator $device $w $l $dummies $variant $count]
                                set values [extract_row r[incr tag] $generator $params]
                                lappend rows [concat [row_counts $generator $params] [list $values]]
                            }
                            dict for {terminal coefficients} [fit $generator $rows] {
                                lappend lines [join [concat $generator $device $dummies $variant \
                                    [format %g $w] [format %g $l] $terminal \
                                    [lmap c $coefficients {format %.5g $c}]] \t]
                            }
                        }
                    }
                    puts "wiring: $generator $device $variant, $dummies dummies done"
                }
            }
        }
    }

    set file [open $path w]
    puts $file "# row_wiring.tsv : wiring capacitance of the rfcells transistor rows"
    puts $file "# Generated by layout/wiring_table.tcl (make wiring); do not edit."
    puts $file "# Each row was drawn by its generator (an nfet row in a p+ ring at the least"
    puts $file "# clearance), written to GDS, read back flat and extracted by Magic as"
    puts $file "# signoff's pex does (extract do local, no resistance, ext2spice cthresh 0)."
    puts $file "# A terminal's capacitance to every other net, in fF, is"
    puts $file "# fixed_ff + finger_ff x nf, or for pfet_mirror fixed_ff + output_ff x nf x ratio"
    puts $file "# with a variant for each nf."
    puts $file "# Finger counts drawn (nf, or nf/ratio for the mirror):"
    foreach {generator devices variants} $families {
        set drawn [lmap {variant counts} $variants {
            string cat $variant " " [join [lmap count $counts {join $count /}] ", "]
        }]
        puts $file "#   $generator: [join $drawn {; }]"
    }
    puts $file [join {generator device dummies variant w l terminal fixed_ff finger_ff output_ff} \t]
    foreach line $lines {
        puts $file $line
    }
    close $file
    puts "wiring: $tag rows extracted, [llength $lines] lines written to $path"
}

# ---------------------------------------------------------------- check
proc write_check {path check_rows table} {
    set file [open $path w]
    puts $file [join {generator params terminal extracted_ff table_ff difference_pct} \t]
    set tag 0
    set worst 0.0
    foreach {generator params} $check_rows {
        set extracted [extract_row c[incr tag] $generator $params]
        set estimate [rfcells::finger_wiring $generator $params $table]
        dict for {terminal value} $extracted {
            set model [dict get $estimate $terminal row]
            set difference [expr {100.0 * ($model - $value) / $value}]
            set worst [expr {max($worst, abs($difference))}]
            puts $file [join [list $generator $params $terminal [format %.4g $value] $model \
                [format %.2f $difference]] \t]
        }
    }
    close $file
    puts "wiring: $tag check rows, largest difference [format %.2f $worst] %, written to $path"
}

# ---------------------------------------------------------------- run
if {[catch {
    crashbackups stop
    drc off
    set folder [file join $root build wiring]
    file mkdir $folder
    cd $folder
    if {[info exists ::env(WIRING_CHECK)]} {
        write_check [file join $folder check.tsv] $check_rows [file join $root layout row_wiring.tsv]
    } else {
        write_table [file join $folder row_wiring.tsv] $families $widths $lengths $pair_widths $pair_lengths
        file copy -force [file join $folder row_wiring.tsv] [file join $root layout row_wiring.tsv]
    }
    set status 0
} message]} {
    puts stderr "wiring: $message"
}
cd $root
exit $status
