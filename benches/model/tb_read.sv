// potbuf model read testbench

`timescale 1ns / 1ps
`include "model_params.svh"

module tb_read;

  logic        CLK = 0;
  logic        CEN = 1;
  logic        WEN = 1;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic        SPEED = 1;
  logic        RST_N = 0;
  logic [15:0] Q, Q_SLOW;

  real period_ns, high_ns, clock_ns, changed_ns;
  real access_ns, bitline_ns, margin_ns, slow_margin_ns;
  int  read_errors, slow_errors;

  potbuf_model #(`POTBUF_MODEL_PARAMETERS) dut (
    .CLK, .CEN, .WEN, .A, .D, .SPEED, .RST_N, .Q
  );

  // Model the same array with every cell 3 sigma slow in read current
  potbuf_model #(`POTBUF_MODEL_PARAMETERS, .CELL_SIGMAS(3.0)) slow (
    .CLK, .CEN, .WEN, .A, .D, .SPEED, .RST_N, .Q(Q_SLOW)
  );

  always @(Q) changed_ns = $realtime;

  // Run one clock cycle, changing the inputs in the middle of the low phase
  task automatic cycle(input logic enable_b, input logic write_b, input logic [3:0] address,
                       input logic [15:0] data);
    #((period_ns - high_ns) / 2);
    CEN = enable_b;
    WEN = write_b;
    A = address;
    D = data;
    #((period_ns - high_ns) / 2);
    CLK = 1;
    clock_ns = $realtime;
    #(high_ns);
    CLK = 0;
  endtask

  // Read a word, check it on both arrays and time Q from the clock edge
  task automatic read_word(input logic [3:0] address, input logic [15:0] expected, input logic timed);
    logic [15:0] previous;
    previous = Q;
    cycle(0, 1, address, '0);
    #(period_ns - high_ns - 0.2);
    if (Q !== expected) begin
      read_errors++;
      $display("read of word %0d gave %h, not %h", address, Q, expected);
    end
    if (Q_SLOW !== expected) slow_errors++;
    // Time reads only while the mode has read right, since a wrong read leaves Q on a word
    // that the next read may already hold. The wrong reads are counted above.
    if (timed && read_errors == 0) begin
      if (Q === previous || changed_ns <= clock_ns)
        $display("error Q did not change in a timed read");
      else if (changed_ns - clock_ns > access_ns)
        access_ns = changed_ns - clock_ns;
    end
    if (timed) begin
      bitline_ns = dut.bitline_ns;
      margin_ns = dut.margin_ns;
      slow_margin_ns = slow.margin_ns;
    end
    #0.2;
  endtask

  task automatic run_mode(input string name, input logic speed, input real period, input real high);
    period_ns = period;
    high_ns = high;
    SPEED = speed;
    access_ns = 0;
    read_errors = 0;
    slow_errors = 0;
    cycle(0, 0, 4'd15, 16'hffff);
    read_word(4'd15, 16'hffff, 0);
    cycle(0, 0, 4'd15, 16'h0000);
    read_word(4'd15, 16'h0000, 1);
    cycle(0, 0, 4'd15, 16'hffff);
    read_word(4'd15, 16'hffff, 1);
    cycle(1, 1, 4'd0, 16'h0000);
    $display("result %s access_ns %.4f", name, access_ns);
    $display("result %s bitline_ns %.4f", name, bitline_ns);
    $display("result %s margin_ns %.4f", name, margin_ns);
    $display("result %s slow_margin_ns %.4f", name, slow_margin_ns);
    $display("result %s read_errors %0d", name, read_errors);
    $display("result %s slow_read_errors %0d", name, slow_errors);
  endtask

  // Reset, then a read of a 0 and of a 1 in each mode at its shortest clock high time
  initial begin
    period_ns = 10;
    high_ns = 4;
    cycle(1, 1, '0, '0);
    cycle(1, 1, '0, '0);
    #1 RST_N = 1;
    run_mode("fast", 1, 10.0, 4.0);
    run_mode("eco", 0, 25.0, 10.0);
    $finish;
  end

endmodule
