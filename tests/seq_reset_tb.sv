// Sequencer reset testbench

`timescale 1ns/1ps

module seq_reset_tb;

  localparam real FAST_HALF_PERIOD = 5.0;
  localparam real ECONOMY_HALF_PERIOD = 12.5;
  localparam real DONE_DELAY = 1.5;
  localparam real DONE_RELEASE = 0.3;
  localparam real WAIT_LIMIT = 30.0;
  localparam int OUTPUTS = 29;

  // Output bits of the packed vector below
  localparam int PRE_B_BIT = 28;
  localparam int RPRE_B_BIT = 27;
  localparam int RWL_EN_BIT = 26;
  localparam int WWL_EN_BIT = 25;
  localparam int CUT_EN_BIT = 24;
  localparam int WE_BIT = 23;
  localparam int STROBE_BIT = 22;
  localparam int SEN_B_BIT = 21;
  localparam int SPEED_L_BIT = 20;

  // Values while RST_N is held: precharge on, sense off, everything else low
  localparam logic [OUTPUTS-1:0] RESET_VALUES = 29'h0020_0000;
  localparam logic [OUTPUTS-1:0] WORD_LINES = (29'd1 << RWL_EN_BIT) | (29'd1 << WWL_EN_BIT);

  logic CLK, CEN, WEN, SPEED, RST_N, DONE;
  logic [3:0] A;
  logic [15:0] D;
  wire PRE_B, RPRE_B, RWL_EN, WWL_EN, CUT_EN, WE, STROBE, SEN_B, SPEED_L;
  wire [3:0] A_L;
  wire [15:0] D_L;

  sequencer dut (.*);

  wire [OUTPUTS-1:0] outputs = {PRE_B, RPRE_B, RWL_EN, WWL_EN, CUT_EN, WE, STROBE, SEN_B, SPEED_L, A_L, D_L};

  logic [OUTPUTS-1:0] ever_unknown = '0;
  int reset_value_errors = 0;
  int order_violations = 0;
  int missed_events = 0;
  bit timed = 0;
  bit idle_next = 0;
  real half_period = FAST_HALF_PERIOD;
  logic speed = 1'b1;
  realtime write_window = 0.0;

  function automatic string output_name(int index);
    case (index)
      PRE_B_BIT: return "PRE_B";
      RPRE_B_BIT: return "RPRE_B";
      RWL_EN_BIT: return "RWL_EN";
      WWL_EN_BIT: return "WWL_EN";
      CUT_EN_BIT: return "CUT_EN";
      WE_BIT: return "WE";
      STROBE_BIT: return "STROBE";
      SEN_B_BIT: return "SEN_B";
      SPEED_L_BIT: return "SPEED_L";
      default: return index >= 16 ? $sformatf("A_L[%0d]", index - 16) : $sformatf("D_L[%0d]", index);
    endcase
  endfunction

  // Run the clock at 100 MHz in fast mode and 40 MHz in economy mode
  initial CLK = 1'b0;
  always #(half_period) CLK = ~CLK;

  // Model the replica: DONE rises after its discharge if the word line is still up,
  // and falls once the replica precharge is back
  initial DONE = 1'bx;
  always @(posedge RWL_EN) begin
    if (RWL_EN === 1'b1) begin
      #(DONE_DELAY);
      if (RWL_EN === 1'b1) DONE = 1'b1;
    end
  end
  always @(negedge RPRE_B) begin
    #(DONE_RELEASE);
    if (RPRE_B === 1'b0) DONE = 1'b0;
  end

  // Watch the order on every falling RST_N. A change of any other output at or before
  // the time that the last word-line enable falls counts once for that output.
  logic previous_reset = 1'bx;
  logic [OUTPUTS-1:0] previous_outputs;
  realtime changed_at [OUTPUTS];
  realtime word_lines_low;
  bit watching = 0;

  always @(RST_N) begin
    if (previous_reset === 1'b1 && RST_N === 1'b0) begin
      watching = 1;
      previous_outputs = outputs;
      for (int i = 0; i < OUTPUTS; i++) changed_at[i] = -1.0;
      word_lines_low = (outputs & WORD_LINES) === '0 ? $realtime : -1.0;
    end
    previous_reset = RST_N;
  end

  always @(outputs) begin
    if (watching) begin
      for (int i = 0; i < OUTPUTS; i++)
        if (!WORD_LINES[i] && outputs[i] !== previous_outputs[i] && changed_at[i] < 0.0)
          changed_at[i] = $realtime;
      previous_outputs = outputs;
      if (word_lines_low < 0.0 && (outputs & WORD_LINES) === '0) word_lines_low = $realtime;
    end
  end

  task automatic judge_order();
    if (!watching) return;
    watching = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (changed_at[i] >= 0.0 && (word_lines_low < 0.0 || changed_at[i] <= word_lines_low)) begin
        order_violations++;
        $display("  order: %s changed at %0.3f ns, word-line enables low at %0.3f ns",
                 output_name(i), changed_at[i], word_lines_low);
      end
  endtask

  // Count outputs that are unknown, and, while RST_N is held, off their reset value
  task automatic check_outputs(input string label, input bit held);
    int unknown = 0;
    int wrong = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        ever_unknown[i] = 1'b1;
        $display("  unknown output %s (%b)", output_name(i), outputs[i]);
      end else if (held && outputs[i] !== RESET_VALUES[i]) begin
        wrong++;
        $display("  %s is %b, reset value %b", output_name(i), outputs[i], RESET_VALUES[i]);
      end
    end
    reset_value_errors += wrong;
    $display("%0.3f ns %s: %0d unknown, %0d off the reset value", $realtime, label, unknown, wrong);
  endtask

  // Wait for one output to reach a level, counting a miss after the limit
  task automatic wait_output(input int index, input logic level, input string label);
    bit seen = 0;
    fork : waiting
      begin
        wait (outputs[index] === level);
        seen = 1;
        disable waiting;
      end
      begin
        #(WAIT_LIMIT);
        disable waiting;
      end
    join
    if (!seen) begin
      missed_events++;
      $display("  missed: %s never went to %b in %s", output_name(index), level, label);
    end
  endtask

  // Present an access for the next rising edge, then idle. The inputs change 1 ns after
  // the falling edge, clear of the idle block below.
  task automatic start_access(input bit write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    #1.0;
    CEN = 1'b0;
    WEN = ~write;
    A = address;
    D = data;
    SPEED = speed;
    @(posedge CLK);
    idle_next = 1;
  endtask

  // Return the inputs to idle on the falling edge after an access
  always @(negedge CLK) begin
    if (idle_next) begin
      idle_next = 0;
      set_idle();
    end
  end

  task automatic set_idle();
    CEN = 1'b1;
    WEN = 1'b1;
    A = '0;
    D = '0;
    SPEED = speed;
  endtask

  // Change the mode and the clock while CLK is low, then idle for one cycle
  task automatic set_mode(input logic fast);
    @(negedge CLK);
    speed = fast;
    half_period = fast ? FAST_HALF_PERIOD : ECONOMY_HALF_PERIOD;
    #1.0;
    set_idle();
    @(posedge CLK);
    if (fast) $display("%0.3f ns fast mode", $realtime);
    else $display("%0.3f ns economy mode", $realtime);
  endtask

  // Assert RST_N now with every input unknown, clock twice, check, release while CLK is low, check
  task automatic apply_reset(input string label);
    $display("%0.3f ns %s: RST_N asserted", $realtime, label);
    RST_N = 1'b0;
    idle_next = 0;
    CEN = 1'bx;
    WEN = 1'bx;
    A = 'x;
    D = 'x;
    SPEED = 1'bx;
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #1.0;
    judge_order();
    check_outputs({label, ", RST_N held"}, 1);
    RST_N = 1'b1;
    set_idle();
    #2.5;
    check_outputs({label, ", RST_N released"}, 0);
  endtask

  // Write a word and measure its word-line window, which the write times by itself
  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    realtime opened;
    start_access(1, address, data);
    wait_output(WWL_EN_BIT, 1'b1, "write");
    opened = $realtime;
    wait_output(WWL_EN_BIT, 1'b0, "write");
    write_window = $realtime - opened;
    wait_output(WE_BIT, 1'b0, "write");
    $display("%0.3f ns write of word %0d: word-line window %0.3f ns", $realtime, address, write_window);
  endtask

  task automatic read_word(input logic [3:0] address);
    start_access(0, address, '0);
    wait_output(RWL_EN_BIT, 1'b1, "read");
    wait_output(STROBE_BIT, 1'b1, "read");
    wait_output(STROBE_BIT, 1'b0, "read");
    wait_output(RPRE_B_BIT, 1'b0, "read");
  endtask

  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) begin
      $sdf_annotate(sdf, dut);
      timed = 1;
      $display("delays annotated from %s", sdf);
    end else begin
      $display("no delays annotated: every kit cell switches in zero time");
    end

    // Power up into reset from unknown registers, inputs and DONE
    RST_N = 1'b0;
    CEN = 1'bx;
    WEN = 1'bx;
    A = 'x;
    D = 'x;
    SPEED = 1'bx;
    #1.0;
    apply_reset("power-up");

    // Prove that the sequencer runs before resetting it mid-access
    write_word(4'd5, 16'ha5a5);
    read_word(4'd5);

    start_access(0, 4'd9, '0);
    wait_output(PRE_B_BIT, 1'b0, "read precharge");
    #0.1;
    apply_reset("read precharge");

    // Reset halfway through the word-line window of the write above
    start_access(1, 4'd5, 16'h5a5a);
    wait_output(WWL_EN_BIT, 1'b1, "write window");
    #(write_window / 2);
    apply_reset("write window");

    start_access(1, 4'd10, 16'hffff);
    wait_output(WWL_EN_BIT, 1'b1, "write tail");
    wait_output(WWL_EN_BIT, 1'b0, "write tail");
    #0.05;
    apply_reset("write tail");

    start_access(0, 4'd5, '0);
    wait_output(RWL_EN_BIT, 1'b1, "read word line");
    #(DONE_DELAY / 2);
    apply_reset("read word line");

    start_access(0, 4'd5, '0);
    wait_output(STROBE_BIT, 1'b1, "read strobe");
    #0.05;
    apply_reset("read strobe");

    // Reset halfway through the longer window of an economy-mode write
    set_mode(1'b0);
    write_word(4'd3, 16'h00ff);
    start_access(1, 4'd3, 16'hff00);
    wait_output(WWL_EN_BIT, 1'b1, "economy write window");
    #(write_window / 2);
    apply_reset("economy write window");
    set_mode(1'b1);

    write_word(4'd0, 16'h0001);
    read_word(4'd0);
    repeat (2) @(posedge CLK);

    $display("unknown outputs: %0d", $countones(ever_unknown));
    if (timed) $display("order violations: %0d", order_violations);
    $display("reset value errors: %0d", reset_value_errors);
    $display("missed events: %0d", missed_events);
    if (missed_events != 0) $fatal(1, "the sequencer missed %0d expected events", missed_events);
    $display("seq_reset_tb finished");
    $finish;
  end

endmodule
