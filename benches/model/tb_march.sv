// potbuf March C- testbench

`timescale 1ns / 1ps
`include "march_params.svh"

module tb_march;

  localparam int WORDS = 16;
  localparam logic [15:0] ZEROS = 16'h0000;
  localparam logic [15:0] ONES = 16'hffff;

  logic        CLK = 0;
  logic        CEN = 1;
  logic        WEN = 1;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic        SPEED = 1;
  logic        RST_N = 0;
  wire         PRE_B, RPRE_B, RWL_EN, WWL_EN, CUT_EN, WE, STROBE, SEN_B, SPEED_L, DONE;
  wire [3:0]   A_L;
  wire [15:0]  D_L, Q;

  sequencer dut (.*);

  potbuf_array #(`POTBUF_ARRAY_PARAMETERS) array (
    .PRE_B, .RPRE_B, .RWL_EN, .WWL_EN, .CUT_EN, .WE, .STROBE, .SEN_B, .A_L, .D_L, .SPEED_L, .DONE, .Q
  );

  string mode;
  real period_ns, high_ns, clock_ns = -1.0;
  int clock_strobes;

  // Read awaiting its check at the next rising edge
  bit check_pending = 0;
  logic [3:0] check_address;
  logic [15:0] check_expected;
  real check_clock_ns;
  int check_strobes;

  int errors, reads, failures_at_start;
  real access_ns = 0.0, q_changed_ns = -1.0;

  // Sequencer timing seen at the array's pins
  real rwl_en_ns = -1.0, strobe_width_ns = -1.0, wwl_window_ns = -1.0;
  real strobe_rise_ns = -1.0, wwl_rise_ns = -1.0;

  always @(Q) q_changed_ns = $realtime;

  // Time pulses from a rise to 1 to a fall to 0, so that the outputs leaving x at power-up are not pulses
  always @(posedge RWL_EN)
    if (RWL_EN === 1'b1 && clock_ns >= 0.0 && $realtime - clock_ns > rwl_en_ns) rwl_en_ns = $realtime - clock_ns;
  always @(posedge STROBE) if (STROBE === 1'b1) strobe_rise_ns = $realtime;
  always @(negedge STROBE)
    if (STROBE === 1'b0 && strobe_rise_ns >= 0.0) begin
      if (strobe_width_ns < 0.0 || $realtime - strobe_rise_ns < strobe_width_ns)
        strobe_width_ns = $realtime - strobe_rise_ns;
      strobe_rise_ns = -1.0;
    end
  always @(posedge WWL_EN) if (WWL_EN === 1'b1) wwl_rise_ns = $realtime;
  always @(negedge WWL_EN)
    if (WWL_EN === 1'b0 && wwl_rise_ns >= 0.0) begin
      if (wwl_window_ns < 0.0 || $realtime - wwl_rise_ns < wwl_window_ns) wwl_window_ns = $realtime - wwl_rise_ns;
      wwl_rise_ns = -1.0;
    end

  // Check the last read: one STROBE, and the expected word on Q
  task automatic check_read();
    if (!check_pending) return;
    check_pending = 0;
    reads++;
    if (array.strobes - check_strobes != 1) begin
      errors++;
      $display("read of word %0d at %0.3f ns: %0d STROBE pulses", check_address, check_clock_ns,
               array.strobes - check_strobes);
    end else if (Q !== check_expected) begin
      errors++;
      $display("read of word %0d at %0.3f ns gave %h, not %h", check_address, check_clock_ns, Q, check_expected);
    end
    if (q_changed_ns > check_clock_ns && q_changed_ns - check_clock_ns > access_ns)
      access_ns = q_changed_ns - check_clock_ns;
  endtask

  // Run one clock cycle, changing the inputs in the middle of the low phase
  task automatic cycle(input logic enable_b, input logic write_b, input logic [3:0] address,
                       input logic [15:0] data);
    #((period_ns - high_ns) / 2);
    CEN = enable_b;
    WEN = write_b;
    A = address;
    D = data;
    #((period_ns - high_ns) / 2);
    check_read();
    CLK = 1;
    clock_ns = $realtime;
    clock_strobes = array.strobes;
    #(high_ns);
    CLK = 0;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    cycle(0, 0, address, data);
  endtask

  // Read a word; Q is checked just before the next rising edge, so a read has its whole cycle
  task automatic read_word(input logic [3:0] address, input logic [15:0] expected);
    cycle(0, 1, address, '0);
    check_pending = 1;
    check_address = address;
    check_expected = expected;
    check_clock_ns = clock_ns;
    check_strobes = clock_strobes;
  endtask

  task automatic start_case();
    errors = 0;
    reads = 0;
    failures_at_start = array.failures;
  endtask

  // Close a case with an idle cycle, which checks its last read
  task automatic end_case(input string name);
    cycle(1, 1, '0, '0);
    $display("%0.3f ns %s: %0d reads, %0d wrong, %0d failures flagged by the array", $realtime, name, reads,
             errors, array.failures - failures_at_start);
    $display("result %s %s_failures %0d", mode, name, errors + array.failures - failures_at_start);
    $display("result %s %s_reads %0d", mode, name, reads);
  endtask

  // March C-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
  task automatic march_c_minus();
    start_case();
    for (int word = 0; word < WORDS; word++) write_word(word, ZEROS);
    for (int word = 0; word < WORDS; word++) begin
      read_word(word, ZEROS);
      write_word(word, ONES);
    end
    for (int word = 0; word < WORDS; word++) begin
      read_word(word, ONES);
      write_word(word, ZEROS);
    end
    for (int word = WORDS - 1; word >= 0; word--) begin
      read_word(word, ZEROS);
      write_word(word, ONES);
    end
    for (int word = WORDS - 1; word >= 0; word--) begin
      read_word(word, ONES);
      write_word(word, ZEROS);
    end
    for (int word = 0; word < WORDS; word++) read_word(word, ZEROS);
    end_case("march");
  endtask

  // Walking ones: each word in turn holds a single one, at the bit of its own address,
  // and every word is read back before it is cleared again
  task automatic walking_ones();
    start_case();
    for (int word = 0; word < WORDS; word++) write_word(word, ZEROS);
    for (int word = 0; word < WORDS; word++) begin
      write_word(word, 16'h0001 << word);
      for (int other = 0; other < WORDS; other++) read_word(other, other == word ? 16'h0001 << word : ZEROS);
      write_word(word, ZEROS);
    end
    end_case("walking");
  endtask

  // Write a word and read it in the next cycle, then the same with its inverse
  task automatic write_then_read();
    logic [3:0] address;
    logic [15:0] pattern;
    start_case();
    for (int word = 0; word < WORDS; word++) begin
      address = word;
      pattern = {address, ~address, address, ~address};
      write_word(address, pattern);
      read_word(address, pattern);
      write_word(address, ~pattern);
      read_word(address, ~pattern);
    end
    end_case("write_read");
  endtask

  initial begin
    string sdf;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=fast or +mode=eco");
    if (mode == "fast") begin
      SPEED = 1;
      period_ns = 10.0;
      high_ns = 4.0;
    end else if (mode == "eco") begin
      SPEED = 0;
      period_ns = 25.0;
      high_ns = 10.0;
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    // Refuse to run the delay cells at zero delay
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "no +sdf=FILE of cell delays");
    $sdf_annotate(sdf, dut);
    $display("delays annotated from %s", sdf);

    // Reset with the clock running, released in the low phase
    cycle(1, 1, '0, '0);
    cycle(1, 1, '0, '0);
    #1 RST_N = 1;
    cycle(1, 1, '0, '0);
    $display("%0.3f ns %s mode, %0.1f ns period, %0.1f ns high", $realtime, mode, period_ns, high_ns);

    march_c_minus();
    walking_ones();
    write_then_read();

    $display("result %s access_ns %.4f", mode, access_ns);
    $display("result %s clk_rwl_en_ns %.4f", mode, rwl_en_ns);
    $display("result %s strobe_width_ns %.4f", mode, strobe_width_ns);
    $display("result %s wwl_window_ns %.4f", mode, wwl_window_ns);
    $display("result %s precharge_margin_ns %.4f", mode, array.precharge_margin_ns);
    $display("result %s replica_restore_margin_ns %.4f", mode, array.replica_restore_margin_ns);
    $display("result %s strobe_margin_ns %.4f", mode, array.strobe_margin_ns);
    $display("result %s strobe_width_margin_ns %.4f", mode, array.strobe_width_margin_ns);
    $display("result %s write_margin_ns %.4f", mode, array.write_margin_ns);
    $display("tb_march finished");
    $finish;
  end

endmodule
