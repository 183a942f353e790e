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

  logic clock, clock_mid, clock_late, clock_write;
  logic access_armed, access_started_b, access_clear_b, window_b, precharge_on;
  logic write_request, read_armed, arm_clear_b, reset_late, reset_later, reset_last;
  logic read_line, read_ready, done_seen, done_seen_b;
  logic strobe_seen, strobe_mid, strobe_late, strobe_later;
  logic write_window, write_1, write_2, write_3;
  logic pre_or, cut_and, sense_off, rwl_b, wwl_and, we_or, we_and, rpre_and, strobe_b;

  // Buffer the clock
  sg13g2_buf_8 u_clock_buffer (.X(clock), .A(CLK));

  // Register the inputs, cleared on the clock while reset is held
  always_ff @(posedge clock) begin
    A_L           <= RST_N ? A : '0;
    D_L           <= RST_N ? D : '0;
    SPEED_L       <= RST_N & SPEED;
    write_request <= RST_N & ~CEN & ~WEN;
  end

  // Stage the reset: word lines on RST_N, then the cut, the write drivers and the precharge.
  // The write stagger cells can still carry a pulse that reset cut short,
  // so every output after the word lines is forced by its own stage.
  sg13g2_dlygate4sd3_1 u_reset_delay_1 (.X(reset_late), .A(RST_N));
  sg13g2_dlygate4sd1_1 u_reset_delay_2 (.X(reset_later), .A(reset_late));
  sg13g2_dlygate4sd1_1 u_reset_delay_3 (.X(reset_last), .A(reset_later));

  // Delay the clock for the end of the column precharge and the write window.
  // Two long steps keep the precharge window above 0.6 ns at the slow corner.
  sg13g2_dlygate4sd3_1 u_clock_delay_1 (.X(clock_mid), .A(clock));
  sg13g2_dlygate4sd3_1 u_clock_delay_2 (.X(clock_late), .A(clock_mid));

  // Delay the write copy of the clock by about the precharge release, so that
  // waiting for PRE_B does not shorten the write window
  sg13g2_dlygate4sd2_1 u_clock_delay_3 (.X(clock_write), .A(clock_late));

  // Arm the column precharge for any access, cleared once the phase has started.
  // The flop only rises from its cleared state, so idle cycles cannot pulse the precharge.
  sg13g2_nand2_1 u_access_started (.Y(access_started_b), .A(clock_late), .B(pre_or));
  sg13g2_and2_1 u_access_clear (.X(access_clear_b), .A(access_started_b), .B(RST_N));
  sg13g2_dfrbpq_1 u_access_arm (
    .Q(access_armed), .CLK(clock), .D(RST_N & ~CEN), .RESET_B(access_clear_b)
  );

  // Precharge the columns from the armed request to the delayed clock, and in reset
  sg13g2_nand2b_1 u_window (.Y(window_b), .A_N(clock_late), .B(access_armed));
  sg13g2_nand2_2 u_precharge_gate (.Y(precharge_on), .A(window_b), .B(reset_last));
  sg13g2_inv_8 u_precharge_driver (.Y(PRE_B), .A(precharge_on));

  // Arm a read on the clock, cleared when the read has closed or on reset
  sg13g2_nor2b_1 u_arm_clear (.Y(arm_clear_b), .A(strobe_later), .B_N(reset_late));
  sg13g2_dfrbpq_1 u_read_arm (
    .Q(read_armed), .CLK(clock), .D(RST_N & ~CEN & WEN), .RESET_B(arm_clear_b)
  );

  // Delay the read line well past the start of the precharge window
  sg13g2_dlygate4sd3_1 u_read_line (.X(read_line), .A(read_armed));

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

  // Open the write window once the column precharge is off
  sg13g2_and4_1 u_write_window (
    .X(write_window), .A(write_request), .B(clock_write), .C(RST_N), .D(PRE_B)
  );

  // Stagger the window. The two long steps set the cut margin on each side of the word line.
  sg13g2_dlygate4sd3_1 u_write_1 (.X(write_1), .A(write_window));
  sg13g2_dlygate4sd3_1 u_write_2 (.X(write_2), .A(write_1));
  sg13g2_dlygate4sd1_1 u_write_3 (.X(write_3), .A(write_2));

  // Release the replica precharge and enable the decoder for an armed read or a write and its tail
  sg13g2_or3_1 u_pre_or (.X(pre_or), .A(read_armed), .B(write_window), .C(write_3));
  sg13g2_and2_1 u_rpre_and (.X(rpre_and), .A(pre_or), .B(reset_last));
  sg13g2_buf_8 u_pre_buffer (.X(RPRE_B), .A(rpre_and));

  // Enable the sense stage from the precharge window to the end of the access
  sg13g2_o21ai_1 u_sense_gate (.Y(sense_off), .A1(access_armed), .A2(pre_or), .B1(reset_last));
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
