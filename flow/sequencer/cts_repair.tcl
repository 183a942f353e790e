# Tie the clock delay cell to the read-arm flop's leaf, keep the cells again and repair

# Drive the clock delay cell from the leaf buffer of the read-arm flop. The precharge window
# opens on the CLK pin, ahead of the tree, and closes through this cell, so the tree's
# latency in front of the cell widens the window. The tree builder gives the cell a branch
# of its own, one buffer shorter than the flops' leaves, and the window needs that buffer
# at the fast corner.
set block [ord::get_db_block]
foreach name {u_read_arm u_clock_delay} {
  if { [$block findInst $name] == "NULL" } {
    error "cts_repair.tcl: no instance $name"
  }
}
set leaf [[[$block findInst u_read_arm] findITerm CLK] getNet]
set delay_input [[$block findInst u_clock_delay] findITerm A]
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

# Keep the tree as built, its buffers and its nets. The write and precharge checks take
# the clock as data through the delay cell, and the setup repair otherwise upsized the
# buffers in front of that cell and split its leaf net, which narrowed the precharge
# window at the fast corner.
set tree [get_cells -quiet clkbuf_*]
if { [llength $tree] == 0 } {
  error "cts_repair.tcl: no clock tree buffers"
}
set tree_nets [get_nets -of_objects [get_pins -of_objects $tree -filter "direction == output"]]
set_dont_touch $tree
set_dont_touch [get_nets clock]
set_dont_touch $tree_nets
puts "kept [llength $tree] clock tree buffers and [expr { [llength $tree_nets] + 1 }] clock nets"

# Repair here, with every kept cell marked, in place of the stage's own repair
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
