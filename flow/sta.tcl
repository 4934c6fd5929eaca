# flow/sta.tcl: static timing of the routed thctl at one corner, that corner's Liberty alone loaded
# (as sign-off times it), with the SDC's clocks, the built tree and the 5 % derate early and late.
# flow/run.sh runs it once for slow and once for fast, from the project's root, with
#   STA_CORNER  = slow | fast
#   STA_RESULTS = the flow's results folder (6_final.odb, 6_final.spef)
#   STA_REPORT  = the report to write; scripts/flow_figures.py reads it.
# Parasitics: the flow's own extraction of the routed design (OpenRCX, the platform's rules).

set corner  $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set libs [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]
if {![dict exists $libs $corner]} { error "STA_CORNER must be slow or fast, not '$corner'" }
set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]

read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef
# The tree is built: the SDC's port budgets take a reference pin at the mean clock arrival.
set ::clock_tree_built 1
read_sdc flow/thctl.sdc
# The SDC's set_load came after the first SPEF: read it again so every load is timed.
read_spef $results/6_final.spef
# The derate of the figures, whatever the SDC says: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
# Every driver's net must carry the extraction's parasitics, or its delay would be a guess.
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation] || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "nets without parasitics from 6_final.spef:\n$annotation"
}

# The falling edge (CLK's fall, DR15) at an output port: the latest (max) or earliest (min) arrival
# of a clock path from a falling source edge (clk's, or a clock generated from it), less that
# edge's time, with the path's pins.
proc fall_arrival {pin side} {
  set vertex [lindex [$pin vertices] 0]
  set best ""
  set paths [$vertex path_iterator fall $side]
  while {[$paths has_next]} {
    set path [$paths next]
    if {![regexp {^\S+ \S+ \S+ (\S+) v \(clock prop\)} [$path tag] -> clock]} continue
    set t [expr {[$path arrival] - [[sta::find_clock $clock] time fall]}]
    if {$best eq "" || ($side eq "max" ? $t > [lindex $best 0] : $t < [lindex $best 0])} {
      set best [list $t [$path pins]]
    }
  }
  $paths finish
  return $best
}

# The same edge at an inner pin: either transition there, as long as a clock's fall launched it.
proc pin_arrival {pin side} {
  set vertex [lindex [$pin vertices] 0]
  set best ""
  foreach edge {rise fall} {
    set paths [$vertex path_iterator $edge $side]
    while {[$paths has_next]} {
      set path [$paths next]
      if {![regexp {^\S+ \S+ \S+ (\S+) v \(clock prop\)} [$path tag] -> clock]} continue
      set t [expr {[$path arrival] - [[sta::find_clock $clock] time fall]}]
      if {$best eq "" || ($side eq "max" ? $t > $best : $t < $best)} { set best $t }
    }
    $paths finish
  }
  return $best
}

set f [open $::env(STA_REPORT) w]
puts $f "# flow/sta.tcl: $liberty, 6_final.odb and 6_final.spef of $results"
puts $f "corner $corner"
puts $f "# derate early 0.95 late 1.05; times in ns"
with_output_to_variable setup { report_worst_slack -max -digits 4 }
with_output_to_variable hold { report_worst_slack -min -digits 4 }
puts -nonewline $f $setup$hold

# th_clk and adc_strobe: CLK's falling edge at both ports, and at the last pin their paths share,
# so that the reader can take the derate of the shared part out (as clock reconvergence does).
foreach port {th_clk adc_strobe} {
  foreach side {max min} {
    set found [fall_arrival [sta::find_pin $port] $side]
    if {$found eq ""} { error "no falling edge of clk reaches $port" }
    set arrival($port,$side) [lindex $found 0]
    set pins($port,$side) [lmap p [lindex $found 1] {get_full_name $p}]
  }
}
set common ""
foreach p $pins(th_clk,max) {
  if {$p in $pins(adc_strobe,max) && $p in $pins(th_clk,min) && $p in $pins(adc_strobe,min)} {
    set common $p
    break
  }
}
if {$common eq ""} { error "th_clk and adc_strobe share no pin of clk's path" }
set cpin [sta::find_pin $common]
puts $f "common_pin $common"
foreach {side name} {max late min early} {
  puts $f [format "fall_arrival common %s %.4f" $name [expr {[pin_arrival $cpin $side] * 1e9}]]
  foreach port {th_clk adc_strobe} {
    puts $f [format "fall_arrival %s %s %.4f" $port $name [expr {$arrival($port,$side) * 1e9}]]
  }
}
close $f

# For the reader: the worst paths, the electrical limits and pulse widths that fail, and what is unconstrained.
report_checks -path_delay max -format full_clock_expanded -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -digits 4 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
check_setup -verbose
