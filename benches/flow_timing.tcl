# Worst slack of the routed sequencer at one Liberty corner, and its routing checks

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS SEQUENCER_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC reads the built tree to place its port delays, so it comes after the parasitics
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# An unconstrained endpoint or an unclocked register would be left out of the slack below
with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} {
  puts $unchecked
  error "check_setup at $corner is not clean"
}

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "timing %s setup %.4f" $corner $setup]
puts [format "timing %s hold %.4f" $corner $hold]

# Routing checks
set antenna_nets [check_antennas]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "routing antenna_nets $antenna_nets"
puts "routing unrouted_nets $unrouted"
