# Tie the clock delay line to the arm flop's leaf, keep the cells again and repair

# Drive the first clock delay cell from the leaf buffer of the access-arm flop. The tree
# treats the delay cell as a macro sink on a shorter branch, which narrowed the
# precharge window by about 0.1 ns at the fast corner.
set block [ord::get_db_block]
foreach name {u_access_arm u_clock_delay_1} {
  if { [$block findInst $name] == "NULL" } {
    error "cts_repair.tcl: no instance $name"
  }
}
set leaf [[[$block findInst u_access_arm] findITerm CLK] getNet]
set delay_input [[$block findInst u_clock_delay_1] findITerm A]
set branch [$delay_input getNet]
if { [$branch getName] ne [$leaf getName] } {
  $delay_input disconnect
  $delay_input connect $leaf

  # Remove the tree buffers left without a load
  while { [llength [$branch getITerms]] == 1 && [llength [$branch getBTerms]] == 0 } {
    set driver [[lindex [$branch getITerms] 0] getInst]
    if { ![[$driver getMaster] isCore] || [$driver isDoNotTouch] } {
      break
    }
    set input [[$driver findITerm A] getNet]
    puts "removing [$driver getName], left without a load"
    odb::dbInst_destroy $driver
    odb::dbNet_destroy $branch
    set branch $input
  }
}

source $::env(SEQUENCER_DIR)/keep_cells.tcl

# Repair here, with every kept cell marked, in place of the stage's own repair
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
