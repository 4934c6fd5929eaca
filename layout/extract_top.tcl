# A macro's top cell extracted with its leaf cells as instances (Magic, capacitance only), the
# first step of build/extracted_own/MACRO_top.spice: `make extract` runs, from the project's root,
#
#   TOP=MACRO LEAVES="leaf ..." magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract_top.tcl
#
# (MACRO anaswitch_hold, the channel's, or anaswitch_hold_ti, the interleaved pair's) and
# scripts/top_netlist.py turns build/extracted_own/MACRO/MACRO.ext into the netlist of the level
# above the leaves. Every cell is extracted on its own (`extract all`, no
# resistance, every coupling kept); only the top cell's file is read afterwards: its own wiring,
# its coupling to the leaves' nets, and its connections to their ports. The leaves' own netlists
# are their own extractions (layout/extract.tcl, scripts/merge_fingers.py).

set root [pwd]
if {![info exists env(TOP)] || ![info exists env(LEAVES)]} {
    puts "extract_top.tcl: Error: TOP and LEAVES are not set"
    quit -noprompt
}
set top  $env(TOP)
set gds  $root/build/layout/$top.gds
set work $root/build/extracted_own/$top
set out  $work/$top.ext

crashbackups stop
if {[catch {
    file mkdir $work
    file delete -force $out
    cd $work
    drc off
    gds read $gds
    if {[cellname list exists $top] eq 0} { error "$gds holds no cell $top" }
    foreach c $env(LEAVES) {
        if {[cellname list exists $c] eq 0} { error "$gds holds no leaf $c" }
    }
    load $top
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
