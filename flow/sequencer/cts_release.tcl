# Release the kept cells on the registers' clock net

# The clock tree reconnects every load of the net that it buffers, the clock delay cell
# included, so that cell is released for the tree and kept again after it
set released {}
foreach pin [get_pins -quiet -of_objects [get_nets clock] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  if { [lsearch -exact $::env(SEQUENCER_KEEP_CELLS) [get_full_name $cell]] >= 0 } {
    unset_dont_touch $cell
    lappend released [get_full_name $cell]
  }
}
puts "released for the clock tree: $released"
