# Gate extraction of one kit cell
crashbackups stop
drc off
if {[catch {
    # Read the cell named by ETCH_PLACEMENT_CELL from the GDS in ETCH_PLACEMENT_GDS
    set gds $::env(ETCH_PLACEMENT_GDS)
    set cell $::env(ETCH_PLACEMENT_CELL)
    if {![file readable $gds]} { error "cannot read $gds" }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    expand

    # Extract with the options signoff uses
    # Run this from an empty scratch folder: a cell read from GDS has no folder of its own, so CELL.ext lands here.
    extract do local
    extract no resistance
    extract do aliases
    extract all
    if {![file exists $cell.ext]} { error "extract wrote no $cell.ext" }

    # Write the gate rectangle at each device's corner
    # A device record gives only the lower-left corner of its gate, so the chunk of transistor paint there
    # tells which way the gate lies. Coordinates stay in internal units, as in the .ext file.
    units internal
    set records [open $cell.ext r]
    set gates [open gates.txt w]
    while {[gets $records line] >= 0} {
        if {![regexp {^device +\S+ +\S+ +(-?[0-9]+) +(-?[0-9]+) } $line -> x y]} { continue }
        select clear
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select chunk allfets
        puts $gates "$x $y [select bbox]"
    }
    close $records
    close $gates
} problem]} {
    puts "Error: $problem"
} else {
    puts "PLACEMENT FINISHED"
}
quit -noprompt
