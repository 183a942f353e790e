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
  output logic        RWL_EN,
  output logic        WWL_EN,
  output logic        CUT_EN,
  output logic        WE,
  output logic        STROBE,
  output logic [3:0]  A_L,
  output logic [15:0] D_L,
  output logic        SPEED_L
);

  logic clock, clock_late;
  logic write_request, read_armed, arm_clear_b, reset_late;
  logic read_line, done_seen, done_mid, done_late, done_later;
  logic write_window, write_1, write_2, write_3;
  logic pre_or, rwl_b, wwl_and, we_or, strobe_b;

  // Buffer the clock
  sg13g2_buf_8 u_clock_buffer (.X(clock), .A(CLK));

  // Register the inputs, cleared on the clock while reset is held
  always_ff @(posedge clock) begin
    A_L           <= RST_N ? A : '0;
    D_L           <= RST_N ? D : '0;
    SPEED_L       <= RST_N & SPEED;
    write_request <= RST_N & ~CEN & ~WEN;
  end

  // Arm a read on the clock, cleared when the read has closed or on reset.
  // The arm flop is clocked with the input registers, and the decoder is
  // enabled through PRE_B two gates after its clock-to-Q, so the address has
  // settled before any row is selected.
  sg13g2_dlygate4sd1_1 u_reset_delay (.X(reset_late), .A(RST_N));
  sg13g2_nor2b_1 u_arm_clear (.Y(arm_clear_b), .A(done_later), .B_N(reset_late));
  sg13g2_dfrbpq_1 u_read_arm (
    .Q(read_armed), .CLK(clock), .D(RST_N & ~CEN & WEN), .RESET_B(arm_clear_b)
  );

  // Delay the read word line behind the precharge release
  sg13g2_dlygate4sd1_1 u_read_line (.X(read_line), .A(read_armed));

  // Catch DONE, held clear until the read word line has been enabled.
  // Only its rising edge counts, so DONE falling after precharge cannot strobe again.
  sg13g2_dfrbpq_1 u_done (.Q(done_seen), .CLK(DONE), .D(1'b1), .RESET_B(read_line));

  // Time the strobe pulse and the precharge return
  sg13g2_dlygate4sd1_1 u_strobe_width_1 (.X(done_mid), .A(done_seen));
  sg13g2_dlygate4sd1_1 u_strobe_width_2 (.X(done_late), .A(done_mid));
  sg13g2_dlygate4sd1_1 u_strobe_gap (.X(done_later), .A(done_late));

  // Delay the clock for the write window
  sg13g2_dlygate4sd3_1 u_clock_delay (.X(clock_late), .A(clock));

  // Open the write window
  sg13g2_and3_1 u_write_window (.X(write_window), .A(write_request), .B(clock_late), .C(RST_N));

  // Stagger the window. The two long steps set the cut margin on each side of the word line.
  sg13g2_dlygate4sd3_1 u_write_1 (.X(write_1), .A(write_window));
  sg13g2_dlygate4sd3_1 u_write_2 (.X(write_2), .A(write_1));
  sg13g2_dlygate4sd1_1 u_write_3 (.X(write_3), .A(write_2));

  // Precharge off for an armed read or a write and its tail
  sg13g2_or3_1 u_pre_or (.X(pre_or), .A(read_armed), .B(write_window), .C(write_3));
  sg13g2_buf_8 u_pre_buffer (.X(PRE_B), .A(pre_or));

  // Enable the read word line until DONE
  sg13g2_nand3b_1 u_rwl_gate (.Y(rwl_b), .A_N(done_seen), .B(read_line), .C(RST_N));
  sg13g2_inv_8 u_rwl_driver (.Y(RWL_EN), .A(rwl_b));

  // Strobe straight from DONE, closed by the caught copy after the strobe delay.
  // done_late stays high until read_line and DONE have both fallen, so the gate cannot pulse again.
  sg13g2_nand3b_1 u_strobe_gate (.Y(strobe_b), .A_N(done_late), .B(DONE), .C(read_line));
  sg13g2_inv_8 u_strobe_driver (.Y(STROBE), .A(strobe_b));

  // Nest the write enables: WE outside the cut, the cut outside the word line
  sg13g2_or2_1 u_we_or (.X(we_or), .A(write_window), .B(write_2));
  sg13g2_buf_8 u_we_buffer (.X(WE), .A(we_or));
  sg13g2_buf_8 u_cut_buffer (.X(CUT_EN), .A(write_1));
  sg13g2_and2_1 u_wwl_and (.X(wwl_and), .A(write_window), .B(write_2));
  sg13g2_buf_8 u_wwl_buffer (.X(WWL_EN), .A(wwl_and));

endmodule
