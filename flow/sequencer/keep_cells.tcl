# Keep the hand-placed delay and driver cells

# Mark the delay cells and drivers that the RTL instantiates by name, so that no repair
# resizes or removes a delay step or a driver
if { ![info exists ::env(SEQUENCER_KEEP_CELLS)] || $::env(SEQUENCER_KEEP_CELLS) eq "" } {
  error "SEQUENCER_KEEP_CELLS is not set"
}
foreach name $::env(SEQUENCER_KEEP_CELLS) {
  set cell [get_cells -quiet $name]
  if { [llength $cell] != 1 } {
    error "kept cell $name is not in the netlist"
  }
  set_dont_touch $cell
}
puts "kept [llength $::env(SEQUENCER_KEEP_CELLS)] delay and driver cells"
