# ------------------------------------------------------------------------
# row_extract.tcl : extracts test cells as signoff does, for the tests
# ------------------------------------------------------------------------
# Reads build/gds/CELL.gds for every cell in $env(ROW_CELLS), flattens it
# and writes CELL_flat.ext into the folder $env(ROW_OUT).

set status 1
if {[catch {
    crashbackups stop
    drc off
    set root [pwd]
    cd $::env(ROW_OUT)
    foreach cell $::env(ROW_CELLS) {
        gds read [file join $root build gds $cell.gds]
        load $cell
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        extract do local
        extract no resistance
        extract do aliases
        extract all
    }
    set status 0
} message]} {
    puts stderr "row extract: $message"
}
exit $status
