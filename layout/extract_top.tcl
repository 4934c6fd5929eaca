# The macro's top cell extracted with its leaf cells as instances (Magic, capacitance only), the
# first step of build/extracted_own/anaswitch_hold_top.spice: `make extract` runs, from the
# project's root,
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/extract_top.tcl
#
# and scripts/top_netlist.py turns build/extracted_own/anaswitch_hold/anaswitch_hold.ext into the
# netlist of the level above the leaves. Every cell is extracted on its own (`extract all`, no
# resistance, every coupling kept); only the top cell's file is read afterwards: its own wiring,
# its coupling to the leaves' nets, and its connections to their ports. The leaves' own netlists
# are their own extractions (layout/extract.tcl, scripts/merge_fingers.py).

set root [pwd]
set gds  $root/build/layout/anaswitch_hold.gds
set work $root/build/extracted_own/anaswitch_hold
set out  $work/anaswitch_hold.ext

crashbackups stop
if {[catch {
    file mkdir $work
    file delete -force $out
    cd $work
    drc off
    gds read $gds
    if {[cellname list exists anaswitch_hold] eq 0} { error "$gds holds no cell anaswitch_hold" }
    foreach c {th_core bootswitch phasegen bias} {
        if {[cellname list exists $c] eq 0} { error "$gds holds no leaf $c" }
    }
    load anaswitch_hold
    extract no resistance
    extract all
    if {![file exists $out]} { error "Magic wrote no $out" }
} problem]} {
    puts "extract_top.tcl: Error: $problem"
    file delete -force $out
} else {
    puts "extract_top.tcl: written $out"
}
quit -noprompt
