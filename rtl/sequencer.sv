// potbuf access sequencer

module sequencer (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        SPEED,
  input  logic        RST_N,
  input  logic        DONE,
  output logic        PRE_B,
  output logic        RPRE_B,
  output logic        RWL_EN,
  output logic        WWL_EN,
  output logic        CUT_EN,
  output logic        WE,
  output logic        STROBE,
  output logic        SEN_B,
  output logic [3:0]  A_L,
  output logic [15:0] D_L,
  output logic        SPEED_L
);

  logic clock, clock_late;
  logic access_requested, window_b, precharge_on;
  logic read_armed, arm_clear_b, reset_sync, reset_late, reset_later, reset_last;
  logic read_line, read_ready, done_seen, done_seen_b;
  logic strobe_seen, strobe_mid, strobe_late, strobe_later;
  logic write_armed, write_line, write_clear_b, write_done_b, write_end;
  logic write_window, write_1, write_2, write_3;
  logic [14:0] hold;
  logic [5:0] hold_gated;
  logic pre_or, cut_and, sense_off, rwl_b, wwl_and, we_or, we_and, rpre_and, strobe_b;

  // Buffer the clock
  sg13g2_buf_8 u_clock_buffer (.X(clock), .A(CLK));

  // Register the inputs, cleared on the clock while reset is held.
  // The clear takes a buffered copy of RST_N, so that the flow can buffer its fanout
  // without touching the kept cells on RST_N itself.
  sg13g2_buf_2 u_reset_buffer (.X(reset_sync), .A(RST_N));
  always_ff @(posedge clock) begin
    A_L           <= reset_sync ? A : '0;
    D_L           <= reset_sync ? D : '0;
    SPEED_L       <= reset_sync & SPEED;
  end

  // Stage the reset: word lines on RST_N, then the cut, the write drivers and the precharge.
  // The write stagger cells can still carry a pulse that reset cut short,
  // so every output after the word lines is forced by its own stage.
  sg13g2_dlygate4sd3_1 u_reset_delay_1 (.X(reset_late), .A(RST_N));
  sg13g2_dlygate4sd1_1 u_reset_delay_2 (.X(reset_later), .A(reset_late));
  sg13g2_dlygate4sd1_1 u_reset_delay_3 (.X(reset_last), .A(reset_later));

  // Delay the clock for the end of the column precharge
  sg13g2_dlygate4sd2_1 u_clock_delay (.X(clock_late), .A(clock));

  // Hold the access request through the clock's high phase
  sg13g2_dllrq_1 u_access_latch (.Q(access_requested), .D(~CEN), .GATE_N(clock), .RESET_B(RST_N));

  // Precharge the columns from the clock edge of an access to the delayed clock, and in reset.
  // The request is latched while the clock is low, so the window starts on the clock pin itself
  // and not behind the clock tree and a register's clock-to-output delay.
  sg13g2_nand3b_1 u_window (.Y(window_b), .A_N(clock_late), .B(CLK), .C(access_requested));
  sg13g2_nand2_2 u_precharge_gate (.Y(precharge_on), .A(window_b), .B(reset_last));
  sg13g2_inv_8 u_precharge_driver (.Y(PRE_B), .A(precharge_on));

  // Arm a read on the clock, cleared when the read has closed or on reset.
  // Both arms take the latched request, so they agree with the precharge window on CEN.
  sg13g2_nor2b_1 u_arm_clear (.Y(arm_clear_b), .A(strobe_later), .B_N(RST_N));
  sg13g2_dfrbpq_1 u_read_arm (
    .Q(read_armed), .CLK(clock), .D(access_requested & WEN), .RESET_B(arm_clear_b)
  );

  // Delay the read line past the start of the precharge window
  sg13g2_dlygate4sd1_1 u_read_line (.X(read_line), .A(read_armed));

  // Catch DONE, held clear until the read line is up.
  // Only its rising edge counts, so DONE falling after precharge cannot strobe again.
  sg13g2_dfrbp_1 u_done (
    .Q(done_seen), .Q_N(done_seen_b), .CLK(DONE), .D(1'b1), .RESET_B(read_line)
  );

  // Catch STROBE itself, so that the pulse is timed from its own rise and not from DONE.
  // Timed from DONE, the gate and the 16-latch driver ate the whole width at ff, 85 C, 1.05 V.
  sg13g2_dfrbpq_1 u_strobe_seen (
    .Q(strobe_seen), .CLK(STROBE), .D(1'b1), .RESET_B(read_line)
  );

  // Time the strobe pulse and the end of the read
  sg13g2_dlygate4sd1_1 u_strobe_width_1 (.X(strobe_mid), .A(strobe_seen));
  sg13g2_dlygate4sd1_1 u_strobe_width_2 (.X(strobe_late), .A(strobe_mid));
  sg13g2_dlygate4sd1_1 u_strobe_gap (.X(strobe_later), .A(strobe_late));

  // Arm a write on the clock, cleared at the end of its own window or on reset
  sg13g2_dfrbpq_1 u_write_arm (
    .Q(write_armed), .CLK(clock), .D(access_requested & ~WEN), .RESET_B(write_clear_b)
  );
  sg13g2_dlygate4sd1_1 u_write_line (.X(write_line), .A(write_armed));

  // Open the write window once the column precharge is off
  sg13g2_and4_1 u_write_window (
    .X(write_window), .A(write_armed), .B(write_line), .C(RST_N), .D(PRE_B)
  );

  // Stagger the window. The two long steps set the cut margin on each side of the word line.
  sg13g2_dlygate4sd3_1 u_write_1 (.X(write_1), .A(write_window));
  sg13g2_dlygate4sd3_1 u_write_2 (.X(write_2), .A(write_1));
  sg13g2_dlygate4sd1_1 u_write_3 (.X(write_3), .A(write_2));

  // Hold the word line for the slowest write of each mode, then end the window.
  // The hold is long enough at the fast corner too, where the cells write fastest but the
  // gates are quickest. The clock's high time only re-arms the write, so a clock stopped
  // high cannot hold it open.
  sg13g2_dlygate4sd3_1 u_hold_0 (.X(hold[0]), .A(write_2));
  sg13g2_dlygate4sd3_1 u_hold_1 (.X(hold[1]), .A(hold[0]));
  sg13g2_and2_1 u_hold_gate_0 (.X(hold_gated[0]), .A(hold[1]), .B(write_window));
  sg13g2_dlygate4sd3_1 u_hold_2 (.X(hold[2]), .A(hold_gated[0]));
  sg13g2_dlygate4sd3_1 u_hold_3 (.X(hold[3]), .A(hold[2]));
  sg13g2_and2_1 u_hold_gate_1 (.X(hold_gated[1]), .A(hold[3]), .B(write_window));
  sg13g2_dlygate4sd3_1 u_hold_4 (.X(hold[4]), .A(hold_gated[1]));
  sg13g2_dlygate4sd3_1 u_hold_5 (.X(hold[5]), .A(hold[4]));
  sg13g2_and2_1 u_hold_gate_2 (.X(hold_gated[2]), .A(hold[5]), .B(write_window));

  // Continue the hold for economy mode
  sg13g2_dlygate4sd3_1 u_hold_6 (.X(hold[6]), .A(hold_gated[2]));
  sg13g2_dlygate4sd3_1 u_hold_7 (.X(hold[7]), .A(hold[6]));
  sg13g2_dlygate4sd3_1 u_hold_8 (.X(hold[8]), .A(hold[7]));
  sg13g2_and2_1 u_hold_gate_3 (.X(hold_gated[3]), .A(hold[8]), .B(write_window));
  sg13g2_dlygate4sd3_1 u_hold_9 (.X(hold[9]), .A(hold_gated[3]));
  sg13g2_dlygate4sd3_1 u_hold_10 (.X(hold[10]), .A(hold[9]));
  sg13g2_dlygate4sd3_1 u_hold_11 (.X(hold[11]), .A(hold[10]));
  sg13g2_and2_1 u_hold_gate_4 (.X(hold_gated[4]), .A(hold[11]), .B(write_window));
  sg13g2_dlygate4sd3_1 u_hold_12 (.X(hold[12]), .A(hold_gated[4]));
  sg13g2_dlygate4sd3_1 u_hold_13 (.X(hold[13]), .A(hold[12]));
  sg13g2_dlygate4sd3_1 u_hold_14 (.X(hold[14]), .A(hold[13]));
  sg13g2_and2_1 u_hold_gate_5 (.X(hold_gated[5]), .A(hold[14]), .B(write_window));
  sg13g2_mux2_1 u_write_end (.X(write_end), .A0(hold_gated[5]), .A1(hold_gated[2]), .S(SPEED_L));

  // Clear the arm while the window and its end overlap. The clear lifts as soon as
  // the window has closed, and the flop then waits for the next clock edge.
  // The gates in the hold empty it within four steps of the window closing.
  sg13g2_nand2_1 u_write_done (.Y(write_done_b), .A(write_window), .B(write_end));
  sg13g2_and2_1 u_write_clear (.X(write_clear_b), .A(write_done_b), .B(RST_N));

  // Release the replica precharge and enable the decoder for an armed read or a write and its tail
  sg13g2_or3_1 u_pre_or (.X(pre_or), .A(read_armed), .B(write_armed), .C(write_3));
  sg13g2_and2_1 u_rpre_and (.X(rpre_and), .A(pre_or), .B(reset_last));
  sg13g2_buf_8 u_pre_buffer (.X(RPRE_B), .A(rpre_and));

  // Enable the sense stage from the precharge window to the end of the access
  sg13g2_o21ai_1 u_sense_gate (.Y(sense_off), .A1(precharge_on), .A2(pre_or), .B1(reset_last));
  sg13g2_buf_8 u_sense_buffer (.X(SEN_B), .A(sense_off));

  // Enable the read word line from the end of the column precharge until DONE
  sg13g2_and3_1 u_read_ready (.X(read_ready), .A(read_line), .B(done_seen_b), .C(RST_N));
  sg13g2_nand2_2 u_rwl_gate (.Y(rwl_b), .A(PRE_B), .B(read_ready));
  sg13g2_inv_8 u_rwl_driver (.Y(RWL_EN), .A(rwl_b));

  // Strobe straight from DONE, closed by the caught copy of STROBE after the strobe delay.
  // strobe_late falls only after read_line has fallen, which holds the gate off,
  // so the gate cannot pulse again.
  sg13g2_nand3b_1 u_strobe_gate (.Y(strobe_b), .A_N(strobe_late), .B(DONE), .C(read_line));
  sg13g2_inv_8 u_strobe_driver (.Y(STROBE), .A(strobe_b));

  // Nest the write enables: WE outside the cut, the cut outside the word line
  sg13g2_or2_1 u_we_or (.X(we_or), .A(write_window), .B(write_2));
  sg13g2_and2_1 u_we_and (.X(we_and), .A(we_or), .B(reset_later));
  sg13g2_buf_8 u_we_buffer (.X(WE), .A(we_and));
  sg13g2_and2_1 u_cut_and (.X(cut_and), .A(write_1), .B(reset_late));
  sg13g2_buf_8 u_cut_buffer (.X(CUT_EN), .A(cut_and));
  sg13g2_and2_1 u_wwl_and (.X(wwl_and), .A(write_window), .B(write_2));
  sg13g2_buf_8 u_wwl_buffer (.X(WWL_EN), .A(wwl_and));

endmodule
