// potbuf real-number model

`timescale 1ns / 1ps

// The delays are real parameters, checked positive at time 0, and the access
// processes are behavioural, so Verilator's delay and blocking-assignment rules do not apply.
/* verilator lint_off ZERODLY */
/* verilator lint_off BLKSEQ */

module potbuf_model #(
  // Timing of each mode at its own supply, from the block decks. A parameter left
  // at -1 stops the simulation, so that a model is never run on made-up timing.
  parameter real VDD_FAST = -1.0,
  parameter real T_CLK_RWL_EN_NS_FAST = -1.0,
  parameter real T_CLK_RWL_NS_FAST = -1.0,
  parameter real C_BL_FF_FAST = -1.0,
  parameter real I_CELL_UA_FAST = -1.0,
  parameter real I_CELL_SIGMA_FAST = -1.0,
  parameter real V_PRE_FAST = -1.0,
  parameter real V_TRIP_FAST = -1.0,
  parameter real T_REPLICA_NS_FAST = -1.0,
  parameter real T_DONE_STROBE_NS_FAST = -1.0,
  parameter real T_STROBE_Q_FALL_NS_FAST = -1.0,
  parameter real T_STROBE_Q_RISE_NS_FAST = -1.0,
  parameter real T_CLK_WWL_NS_FAST = -1.0,
  parameter real T_WWL_WINDOW_NS_FAST = -1.0,
  parameter real T_WRITE_NS_FAST = -1.0,
  parameter real VDD_ECO = -1.0,
  parameter real T_CLK_RWL_EN_NS_ECO = -1.0,
  parameter real T_CLK_RWL_NS_ECO = -1.0,
  parameter real C_BL_FF_ECO = -1.0,
  parameter real I_CELL_UA_ECO = -1.0,
  parameter real I_CELL_SIGMA_ECO = -1.0,
  parameter real V_PRE_ECO = -1.0,
  parameter real V_TRIP_ECO = -1.0,
  parameter real T_REPLICA_NS_ECO = -1.0,
  parameter real T_DONE_STROBE_NS_ECO = -1.0,
  parameter real T_STROBE_Q_FALL_NS_ECO = -1.0,
  parameter real T_STROBE_Q_RISE_NS_ECO = -1.0,
  parameter real T_CLK_WWL_NS_ECO = -1.0,
  parameter real T_WWL_WINDOW_NS_ECO = -1.0,
  parameter real T_WRITE_NS_ECO = -1.0,

  // Cells this many sigma of read current below the mean, for margin studies
  parameter real CELL_SIGMAS = 0.0
) (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        SPEED,
  input  logic        RST_N,
  output logic [15:0] Q
);

  localparam int WORDS = 16;

  logic [15:0] memory [WORDS];
  logic [3:0]  address;
  logic [15:0] data;
  logic        fast;
  event        read_start, write_start;
  int          resets;

  // Timing of the last read, for benches
  real bitline_ns, trip_ns, strobe_ns, margin_ns;

  // Pick the value of the registered mode
  function automatic real pick(input real fast_value, input real eco_value);
    return fast ? fast_value : eco_value;
  endfunction

  // Refuse unset parameters
  initial begin
    Q = 'x;
    resets = 0;
    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    if (VDD_FAST <= 0 || T_CLK_RWL_EN_NS_FAST <= 0 || T_CLK_RWL_NS_FAST <= 0 || C_BL_FF_FAST <= 0 ||
        I_CELL_UA_FAST <= 0 || I_CELL_SIGMA_FAST < 0 || V_PRE_FAST <= 0 || V_TRIP_FAST <= 0 ||
        T_REPLICA_NS_FAST <= 0 || T_DONE_STROBE_NS_FAST <= 0 ||
        T_STROBE_Q_FALL_NS_FAST <= 0 || T_STROBE_Q_RISE_NS_FAST <= 0 || T_CLK_WWL_NS_FAST <= 0 ||
        T_WWL_WINDOW_NS_FAST <= 0 || T_WRITE_NS_FAST <= 0 ||
        VDD_ECO <= 0 || T_CLK_RWL_EN_NS_ECO <= 0 || T_CLK_RWL_NS_ECO <= 0 || C_BL_FF_ECO <= 0 ||
        I_CELL_UA_ECO <= 0 || I_CELL_SIGMA_ECO < 0 || V_PRE_ECO <= 0 || V_TRIP_ECO <= 0 ||
        T_REPLICA_NS_ECO <= 0 || T_DONE_STROBE_NS_ECO <= 0 ||
        T_STROBE_Q_FALL_NS_ECO <= 0 || T_STROBE_Q_RISE_NS_ECO <= 0 || T_CLK_WWL_NS_ECO <= 0 ||
        T_WWL_WINDOW_NS_ECO <= 0 || T_WRITE_NS_ECO <= 0)
      $fatal(1, "potbuf_model: a timing parameter is unset; take them from the model fit");
  end

  // Register the inputs and start the access
  always @(posedge CLK) begin
    if (RST_N && !CEN) begin
      address = A;
      data = D;
      fast = SPEED;
      if (WEN) ->read_start;
      else ->write_start;
    end
  end

  // Read: the bitline falls at the cell current over its capacitance, the replica sets the strobe
  always begin : read_access
    real cell_ua, rwl_ns, fall_ns, rise_ns;
    logic [15:0] sensed;
    int start_resets;

    @(read_start);
    start_resets = resets;
    cell_ua = pick(I_CELL_UA_FAST, I_CELL_UA_ECO) *
              (1.0 - CELL_SIGMAS * pick(I_CELL_SIGMA_FAST, I_CELL_SIGMA_ECO));

    // Stop on a cell with no read current left, whose negative bitline time would pass any margin
    if (cell_ua <= 0.0)
      $fatal(1, "potbuf_model: a cell %.1f sigma slow in read current draws none", CELL_SIGMAS);

    rwl_ns = pick(T_CLK_RWL_NS_FAST, T_CLK_RWL_NS_ECO);
    bitline_ns = pick(C_BL_FF_FAST, C_BL_FF_ECO) *
                 (pick(V_PRE_FAST, V_PRE_ECO) - pick(V_TRIP_FAST, V_TRIP_ECO)) / cell_ua;
    trip_ns = rwl_ns + bitline_ns;
    strobe_ns = pick(T_CLK_RWL_EN_NS_FAST, T_CLK_RWL_EN_NS_ECO) + pick(T_REPLICA_NS_FAST, T_REPLICA_NS_ECO) +
                pick(T_DONE_STROBE_NS_FAST, T_DONE_STROBE_NS_ECO);
    margin_ns = strobe_ns - trip_ns;

    // A bitline still above the trip point at the strobe reads as the precharged 1
    sensed = margin_ns >= 0.0 ? memory[address] : '1;

    // Change Q on the latch's falling and rising delays
    fall_ns = strobe_ns + pick(T_STROBE_Q_FALL_NS_FAST, T_STROBE_Q_FALL_NS_ECO);
    rise_ns = strobe_ns + pick(T_STROBE_Q_RISE_NS_FAST, T_STROBE_Q_RISE_NS_ECO);
    if (fall_ns < rise_ns) begin
      #(fall_ns) if (resets == start_resets) Q = Q & sensed;
      #(rise_ns - fall_ns) if (resets == start_resets) Q = sensed;
    end else begin
      #(rise_ns) if (resets == start_resets) Q = Q | sensed;
      #(fall_ns - rise_ns) if (resets == start_resets) Q = sensed;
    end
  end

  // Write: the word-line window against the cell's write time
  always begin : write_access
    real start_ns, on_ns, off_ns;
    logic [3:0] word;
    logic [15:0] value;
    int start_resets;

    @(write_start);
    start_resets = resets;
    word = address;
    value = data;
    start_ns = $realtime;
    on_ns = start_ns + pick(T_CLK_WWL_NS_FAST, T_CLK_WWL_NS_ECO);
    off_ns = on_ns + pick(T_WWL_WINDOW_NS_FAST, T_WWL_WINDOW_NS_ECO);
    #(off_ns - start_ns);
    if (resets != start_resets) begin
      memory[word] = 'x;
      $display("potbuf_model: word %0d: write cut short by reset", word);
    end else if (off_ns - on_ns >= pick(T_WRITE_NS_FAST, T_WRITE_NS_ECO)) begin
      memory[word] = value;
    end else begin
      memory[word] = 'x;
      $display("potbuf_model: word %0d: write window of %.3f ns is shorter than the cell's write time",
               word, off_ns - on_ns);
    end
  end

  // Count resets, so that an access that one cuts short changes nothing
  always @(negedge RST_N) resets++;

endmodule

/* verilator lint_on BLKSEQ */
/* verilator lint_on ZERODLY */
