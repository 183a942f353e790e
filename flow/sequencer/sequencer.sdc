# Sequencer timing constraints

set clk_period 10.0

# RST_N must rise at least this long before CLK rises. The staged reset reaches the
# arm flops through a delay cell, and STA of the routed block with the derate needs
# about 0.79 ns at the worse corner (scripts/seq_flow.py prints it), rounded up here.
set reset_recovery 1.0

# Pulse widths at the gates that form them, at ss, 1.08 V
#   precharge  restore time of a bitline from 0 V at ss, 1.08 V (Design notes, Column periphery)
#   strobe     a 0.2 ns STROBE captured at ff, 85 C, 1.05 V in the whole-macro run of the
#              Design notes (Sequencer and decoder); the latch's own capture time from a
#              block run should replace it
#   write      shortest word-line window that the bit cell is sized for at 1.08 V
#              (potbuf architecture, Bit cell)
set precharge_width 0.35
set strobe_width 0.20
set write_width 2.5

# The fast corner's Liberty is at 1.32 V, where the bitline restores and the cell writes
# faster, so it gets widths of its own from transistor runs at that supply (Run records,
# Sequencer flow): a bitline restores to 90 % in 0.13 ns at ff, 1.32 V, and a 1.2 ns word
# line leaves 298 mV of write margin at ff, 1.32 V, -40 C (mean minus 3 sigma, 30 samples).
# The flow's own runs read this file without a corner and keep the ss widths.
if { [info exists sta_corner] && $sta_corner eq "fast" } {
  set precharge_width 0.20
  set write_width 1.2
}

# Find a named pin, and stop if the netlist has lost it
proc sequencer_pin { name } {
  set pin [get_pins -quiet $name]
  if { [llength $pin] != 1 } {
    error "sequencer.sdc: no pin $name in the netlist"
  }
  return $pin
}

# Clocks
create_clock -name clk -period $clk_period [get_ports CLK]
create_clock -name done -period $clk_period [get_ports DONE]
create_generated_clock -name strobe -source [get_ports DONE] -combinational \
  [sequencer_pin u_strobe_driver/Y]

# Propagate every clock from the start, because the delay cells on the clock set the
# phases and ideal clocks would give them zero delay
set_propagated_clock [all_clocks]

# The clock's duty cycle is 50 % within 10 %. A path from one edge of CLK to the
# other loses 1 ns of the half period at the worse end.
set_clock_uncertainty -setup 1.0 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 1.0 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# DONE comes from the replica only after RWL_EN, which waits for the read line, and
# the read arm is released after the strobe through the resets of two flops, a loop
# that STA cannot follow. CLK against DONE and STROBE is therefore ordered by the
# circuit and not by clock edges. The reset test and the transistor-level benches
# cover those crossings.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks {done strobe}]

# Inputs, stable from input_setup before CLK rises until input_hold after it (README,
# Pins). The hold covers the tree's latency to the registers (0.72 ns at the slow
# Liberty), so the flow puts no delay cells on them.
set input_setup 1.4
set input_hold 0.8
set data_inputs [get_ports {CEN WEN A[*] D[*] SPEED}]
set_input_delay -clock clk -max [expr { $clk_period - $input_setup }] $data_inputs
set_input_delay -clock clk -min $input_hold $data_inputs

# RST_N rises while CLK is low (at least 4 ns after CLK rises at 40 % duty) and at
# least reset_recovery before the next rise. Its fall is asynchronous and is left
# untimed, and the reset test checks the outputs after a fall at any point of an access.
set_input_delay -clock clk -rise -max [expr { $clk_period - $reset_recovery }] [get_ports RST_N]
set_input_delay -clock clk -rise -min 4.0 [get_ports RST_N]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Outputs drive the decoder, the columns and the replica, whose phase rules are
# checked at transistor level. Here they carry estimated loads for slew and delay.
set_load 0.10 [get_ports {PRE_B RPRE_B RWL_EN WWL_EN CUT_EN WE STROBE SEN_B}]
set_load 0.01 [get_ports {A_L[*] D_L[*] SPEED_L}]

# Stop the clock at the window gate. Beyond it PRE_B and the write chain are timed as data
# launched by the clock, because a clock ignores the exceptions below and would pair the
# write chain with the fall of CLK.
set_sense -type clock -stop_propagation -clocks [get_clocks clk] [sequencer_pin u_window/Y]

# Precharge pulse: CLK opens it at B and the delayed clock closes it at A_N, so CLK must
# rise at least precharge_width before the delayed clock
set_data_check -rise_from [sequencer_pin u_window/A_N] -rise_to [sequencer_pin u_window/B] \
  -setup $precharge_width

# CLK falls only after the delayed clock has closed the window, and the delayed clock falls
# only after CLK, so neither fall can open or end a window
set_false_path -fall_through [sequencer_pin u_window/B]
set_false_path -fall_through [sequencer_pin u_window/A_N]

# Latched request: it must settle before CLK rises at B. The latch opens on the fall of
# the clock, and OpenSTA pairs that fall with the rise before it, so one cycle is added.
set_data_check -rise_from [sequencer_pin u_window/B] -to [sequencer_pin u_window/C] -setup 0
set_multicycle_path -setup 1 -to [sequencer_pin u_window/C]

# The latch is open only while the clock is low, when B holds the gate off, and the hold
# check at its D keeps CEN steady until it closes. So no path through the latch reaches PRE_B.
set_false_path -through [get_pins u_access_latch/Q] -through [sequencer_pin u_window/Y]

# Strobe pulse: DONE opens it and the delayed copy of STROBE closes it
set_data_check -rise_from [sequencer_pin u_strobe_gate/A_N] -rise_to [sequencer_pin u_strobe_gate/B] \
  -setup $strobe_width

# Write word line: the second stagger step opens it, and the end of the hold closes it
# through the arm flop's clear. STA does not time through a flop's reset to its output,
# so the check ends at the hold and leaves out the clear, which only lengthens the window.
# It times the fast-mode hold, the earlier input of the mode select. The economy hold has
# no Liberty at its supply and is timed at transistor level.
set_data_check -rise_from [sequencer_pin u_write_done/B] -rise_to [sequencer_pin u_wwl_and/B] \
  -setup $write_width

# Each of these gates ANDs a signal with its own later copy, so the earlier input never
# makes the gate's last rise: write_armed at the window gate, and the window at each hold
# gate. The hold falls only after the window's fall has already emptied its gate, so the
# hold's own fall never ends write_end either.
set_false_path -rise_through [sequencer_pin u_write_window/A]
set_false_path -rise_through [get_pins u_hold_gate_*/B]
set_false_path -fall_through [get_pins u_hold_gate_*/A]

# SPEED_L is registered on the edge that arms the write, while every hold gate is still low,
# so the mode select cannot end a window
set_false_path -through [sequencer_pin u_write_end/S]

# The release of RST_N reaches the write window, but the arm flop stays clear until the next
# clock edge, so that release cannot open a window
set_false_path -rise_from [get_ports RST_N] -through [sequencer_pin u_write_window/X]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
