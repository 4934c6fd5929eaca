# The project's own extraction of a drawn cell (Magic, capacitance only), the first step of
# build/extracted_own/CELL.spice: `make extract` runs, from the project's root,
#
#   CELL=th_core magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
#
# and it writes build/extracted_own/CELL/CELL.fingers.spice (a flat .subckt CELL, every finger its
# own device), which scripts/merge_fingers.py turns into build/extracted_own/CELL.spice. It reads
# build/layout/CELL.gds, flattens it, and extracts it as signoff's own extraction does (the same
# commands and thresholds: `extract all` with no resistance, `ext2spice lvs`, hierarchy off,
# cthresh 0, so every coupling capacitance is kept). Magic's own `ext2spice merge conservative`
# is not used: it writes the first finger's junctions times m (docs/design-notes.md, L10). The
# ports are the cell's labels, numbered in the order of the schematic's .subckt line
# (build/xschem/CELL.spice), so the subcircuit's port order is the schematic's.

set cell $::env(CELL)
set root [pwd]
set gds  $root/build/layout/$cell.gds
set sch  $root/build/xschem/$cell.spice
set work $root/build/extracted_own/$cell
set out  $work/$cell.fingers.spice

crashbackups stop
if {[catch {
    # the schematic's port order, from its .subckt line
    set f [open $sch]
    set ports {}
    while {[gets $f line] >= 0} {
        if {[regexp "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    close $f
    if {[llength $ports] == 0} { error "no .subckt $cell line in $sch" }

    file mkdir $work
    cd $work
    drc off
    # the subcells (the kit's device cells: MOS, MIM, resistors) flattened into the cell as it is
    # read, as signoff's own extraction reads a flattened GDS
    foreach glob {sg13_* cap_* rsil* rppd* rhigh*} { gds flatglob $glob }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    if {[llength [cellname list children $cell]] != 0} { error "$cell was not read flat" }
    select top cell
    # each port: its label, made a port with the schematic's index (a label that is missing
    # leaves a port out, and the Makefile's comparison of the .subckt lines fails)
    set i 0
    foreach p $ports {
        incr i
        if {[catch {findlabel $p}]} { error "no label $p in $cell" }
        port make $i
    }
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $out
} problem]} {
    puts "extract.tcl: Error: $problem"
    file delete -force $out
} else {
    puts "extract.tcl: $cell written to $out"
}
quit -noprompt
