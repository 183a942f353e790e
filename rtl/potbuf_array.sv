// potbuf array model

`timescale 1ns / 1ps

// The delays are real parameters picked by the latched mode, and every process is behavioural,
// so Verilator's delay, blocking-assignment and clocking rules do not apply.
/* verilator lint_off ZERODLY */
/* verilator lint_off BLKSEQ */
/* verilator lint_off SYNCASYNCNET */

module potbuf_array #(
  // Timing of each mode at its own supply, from the block decks. A parameter left
  // at -1 stops the simulation, so that the array never runs on made-up timing.
  parameter real VDD_FAST = -1.0,
  parameter real T_DECODE_NS_FAST = -1.0,
  parameter real C_BL_FF_FAST = -1.0,
  parameter real I_CELL_UA_FAST = -1.0,
  parameter real V_PRE_FAST = -1.0,
  parameter real V_TRIP_FAST = -1.0,
  parameter real T_RESTORE_NS_FAST = -1.0,
  parameter real T_REPLICA_NS_FAST = -1.0,
  parameter real T_REPLICA_RESTORE_NS_FAST = -1.0,
  parameter real T_DONE_RELEASE_NS_FAST = -1.0,
  parameter real T_STROBE_Q_FALL_NS_FAST = -1.0,
  parameter real T_STROBE_Q_RISE_NS_FAST = -1.0,
  parameter real T_WRITE_NS_FAST = -1.0,
  parameter real VDD_ECO = -1.0,
  parameter real T_DECODE_NS_ECO = -1.0,
  parameter real C_BL_FF_ECO = -1.0,
  parameter real I_CELL_UA_ECO = -1.0,
  parameter real V_PRE_ECO = -1.0,
  parameter real V_TRIP_ECO = -1.0,
  parameter real T_RESTORE_NS_ECO = -1.0,
  parameter real T_REPLICA_NS_ECO = -1.0,
  parameter real T_REPLICA_RESTORE_NS_ECO = -1.0,
  parameter real T_DONE_RELEASE_NS_ECO = -1.0,
  parameter real T_STROBE_Q_FALL_NS_ECO = -1.0,
  parameter real T_STROBE_Q_RISE_NS_ECO = -1.0,
  parameter real T_WRITE_NS_ECO = -1.0,

  // Messages printed before the rest are only counted
  parameter int MESSAGES = 20
) (
  input  logic        PRE_B,
  input  logic        RPRE_B,
  input  logic        RWL_EN,
  input  logic        WWL_EN,
  input  logic        CUT_EN,
  input  logic        WE,
  input  logic        STROBE,
  input  logic        SEN_B,
  input  logic [3:0]  A_L,
  input  logic [15:0] D_L,
  input  logic        SPEED_L,
  output logic        DONE,
  output logic [15:0] Q
);

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam real NEVER = 1.0e30;

  typedef enum {HOLD, RESTORE, DRIVE, DISCHARGE} segment_t;

  logic [15:0] memory [WORDS];

  // Row lines of the addressed word, behind the decoder
  logic read_line, write_line, cut_line;

  // Bitline segments, each from start_v at since_ns, and the trip time of each falling bitline
  segment_t segment;
  real since_ns;
  real start_v [BITS];
  real slope_v_per_ns [BITS];
  real trip_ns [BITS];
  logic [15:0] known;
  real segment_pre_v, segment_tau_ns;

  // Sense latch
  logic [15:0] sensed;
  int strobes, short_strobe;
  real strobe_rise_ns;
  event latch_go;

  // Replica and DONE
  bit replica_running;
  int replica_serial, release_serial;
  real replica_from_ns, replica_spent_ns, replica_precharge_ns;
  event replica_go, release_go;

  // Write and precharge windows
  real write_open_ns, precharge_ns;

  // Failures and the least margins seen, for benches
  int failures;
  real precharge_margin_ns, replica_restore_margin_ns, strobe_margin_ns, strobe_width_margin_ns,
       write_margin_ns;

  // Pick the value of the latched mode
  function automatic real pick(input real fast_value, input real eco_value);
    return SPEED_L === 1'b1 ? fast_value : eco_value;
  endfunction

  function automatic real capture_ns();
    real fall_ns, rise_ns;
    fall_ns = pick(T_STROBE_Q_FALL_NS_FAST, T_STROBE_Q_FALL_NS_ECO);
    rise_ns = pick(T_STROBE_Q_RISE_NS_FAST, T_STROBE_Q_RISE_NS_ECO);
    return fall_ns > rise_ns ? fall_ns : rise_ns;
  endfunction

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  task automatic flag(input string text);
    failures++;
    if (failures <= MESSAGES) $display("potbuf_array: %0.3f ns: %s", $realtime, text);
    else if (failures == MESSAGES + 1) $display("potbuf_array: further failures are counted only");
  endtask

  // Refuse unset parameters
  initial begin
    Q = 'x;
    DONE = 1'b0;
    failures = 0;
    strobes = 0;
    short_strobe = -1;
    replica_running = 0;
    replica_serial = 0;
    release_serial = 0;
    replica_spent_ns = 0.0;
    replica_precharge_ns = -1.0;
    precharge_ns = -1.0;
    write_open_ns = -1.0;
    precharge_margin_ns = NEVER;
    replica_restore_margin_ns = NEVER;
    strobe_margin_ns = NEVER;
    strobe_width_margin_ns = NEVER;
    write_margin_ns = NEVER;
    segment = HOLD;
    since_ns = 0.0;
    known = '1;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      start_v[bit_index] = 0.0;
      slope_v_per_ns[bit_index] = 0.0;
      trip_ns[bit_index] = NEVER;
    end
    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    if (VDD_FAST <= 0 || T_DECODE_NS_FAST <= 0 || C_BL_FF_FAST <= 0 || I_CELL_UA_FAST <= 0 ||
        V_PRE_FAST <= 0 || V_TRIP_FAST <= 0 || T_RESTORE_NS_FAST <= 0 || T_REPLICA_NS_FAST <= 0 ||
        T_REPLICA_RESTORE_NS_FAST <= 0 || T_DONE_RELEASE_NS_FAST <= 0 || T_STROBE_Q_FALL_NS_FAST <= 0 ||
        T_STROBE_Q_RISE_NS_FAST <= 0 || T_WRITE_NS_FAST <= 0 ||
        VDD_ECO <= 0 || T_DECODE_NS_ECO <= 0 || C_BL_FF_ECO <= 0 || I_CELL_UA_ECO <= 0 ||
        V_PRE_ECO <= 0 || V_TRIP_ECO <= 0 || T_RESTORE_NS_ECO <= 0 || T_REPLICA_NS_ECO <= 0 ||
        T_REPLICA_RESTORE_NS_ECO <= 0 || T_DONE_RELEASE_NS_ECO <= 0 || T_STROBE_Q_FALL_NS_ECO <= 0 ||
        T_STROBE_Q_RISE_NS_ECO <= 0 || T_WRITE_NS_ECO <= 0)
      $fatal(1, "potbuf_array: a timing parameter is unset; take them from the march bench's fit");
  end

  // Decode the row lines, whose predecoders are enabled while the replica's precharge is released
  always @(RWL_EN or RPRE_B) read_line <= #(pick(T_DECODE_NS_FAST, T_DECODE_NS_ECO)) RWL_EN & RPRE_B;
  always @(WWL_EN or RPRE_B) write_line <= #(pick(T_DECODE_NS_FAST, T_DECODE_NS_ECO)) WWL_EN & RPRE_B;
  always @(CUT_EN or RPRE_B) cut_line <= #(pick(T_DECODE_NS_FAST, T_DECODE_NS_ECO)) CUT_EN & RPRE_B;

  always @(A_L)
    if (read_line === 1'b1 || write_line === 1'b1 || cut_line === 1'b1)
      flag($sformatf("address changed to %0d with a word line on", A_L));

  // Bitline level at a time within the open segment
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic real level_v(input int bit_index, input real at_ns);
    real elapsed_ns, level;
    elapsed_ns = at_ns - since_ns;
    case (segment)
      RESTORE: return segment_pre_v - (segment_pre_v - start_v[bit_index]) * $exp(-elapsed_ns / segment_tau_ns);
      DISCHARGE: begin
        level = start_v[bit_index] - slope_v_per_ns[bit_index] * elapsed_ns;
        return level > 0.0 ? level : 0.0;
      end
      default: return start_v[bit_index];
    endcase
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // Close the bitline segment now and open the one that the phases select.
  // The precharge restores towards V_PRE with the time constant of its 0 to 90 % restore time.
  task automatic update_bitlines();
    real now_ns, cell_v_per_ns, trip_v;
    logic [15:0] word;
    now_ns = $realtime;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      start_v[bit_index] = level_v(bit_index, now_ns);
      if (trip_ns[bit_index] > now_ns) trip_ns[bit_index] = NEVER;
    end
    since_ns = now_ns;
    segment_pre_v = pick(V_PRE_FAST, V_PRE_ECO);
    segment_tau_ns = pick(T_RESTORE_NS_FAST, T_RESTORE_NS_ECO) / $ln(10.0);

    if (PRE_B === 1'b0) begin
      segment = RESTORE;
      known = '1;
      for (int bit_index = 0; bit_index < BITS; bit_index++) trip_ns[bit_index] = NEVER;
    end else if (WE === 1'b1) begin
      segment = DRIVE;
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        start_v[bit_index] = D_L[bit_index] === 1'b1 ? pick(VDD_FAST, VDD_ECO) : 0.0;
        known[bit_index] = D_L[bit_index] === 1'b0 || D_L[bit_index] === 1'b1;
        trip_ns[bit_index] = NEVER;
      end
    end else if (read_line === 1'b1) begin
      // A cell holding 0 discharges its bitline at its read current into the bitline capacitance
      segment = DISCHARGE;
      word = memory[A_L];
      cell_v_per_ns = pick(I_CELL_UA_FAST, I_CELL_UA_ECO) / pick(C_BL_FF_FAST, C_BL_FF_ECO);
      trip_v = pick(V_TRIP_FAST, V_TRIP_ECO);
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        slope_v_per_ns[bit_index] = word[bit_index] === 1'b0 ? cell_v_per_ns : 0.0;
        if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) known[bit_index] = 1'b0;
        if (start_v[bit_index] < trip_v)
          trip_ns[bit_index] = smaller(trip_ns[bit_index], now_ns);
        else if (slope_v_per_ns[bit_index] > 0.0)
          trip_ns[bit_index] = now_ns + (start_v[bit_index] - trip_v) / slope_v_per_ns[bit_index];
      end
    end else begin
      segment = HOLD;
    end
  endtask

  always @(PRE_B or WE or D_L or read_line or A_L or SPEED_L) update_bitlines();

  // Phases that must never overlap
  logic precharge_read, precharge_write, precharge_word_line, drive_read;
  always @* precharge_read = PRE_B === 1'b0 && read_line === 1'b1;
  always @* precharge_write = PRE_B === 1'b0 && WE === 1'b1;
  always @* precharge_word_line = PRE_B === 1'b0 && write_line === 1'b1;
  always @* drive_read = WE === 1'b1 && read_line === 1'b1;
  always @(posedge precharge_read) flag("read word line on during the precharge");
  always @(posedge precharge_write) flag("write drivers on during the precharge");
  always @(posedge precharge_word_line) flag("write word line on during the precharge");
  always @(posedge drive_read) flag("write drivers on during a read");

  // Check the precharge pulse against the bitline's restore time
  always @(negedge PRE_B) precharge_ns = $realtime;
  always @(posedge PRE_B) begin : precharge_width
    real width_ns, restore_ns;
    if (precharge_ns >= 0.0) begin
      width_ns = $realtime - precharge_ns;
      restore_ns = pick(T_RESTORE_NS_FAST, T_RESTORE_NS_ECO);
      precharge_margin_ns = smaller(precharge_margin_ns, width_ns - restore_ns);
      if (width_ns < restore_ns)
        flag($sformatf("precharge pulse of %0.3f ns is shorter than the bitline's restore time of %0.3f ns",
                       width_ns, restore_ns));
    end
  end

  // Check the write window, inside the cut and the drivers, against the cell's write time
  always @(posedge write_line) begin
    write_open_ns = $realtime;
    if (cut_line !== 1'b1) flag($sformatf("word %0d: write word line rose with the cut off", A_L));
    if (WE !== 1'b1) flag($sformatf("word %0d: write word line rose with the write drivers off", A_L));
  end

  always @(negedge write_line) begin : write_window
    real window_ns, write_ns;
    if (write_open_ns >= 0.0) begin
      window_ns = $realtime - write_open_ns;
      write_ns = pick(T_WRITE_NS_FAST, T_WRITE_NS_ECO);
      write_margin_ns = smaller(write_margin_ns, window_ns - write_ns);
      if (cut_line !== 1'b1 || WE !== 1'b1) begin
        memory[A_L] = 'x;
      end else if (window_ns < write_ns) begin
        memory[A_L] = 'x;
        flag($sformatf("word %0d: write window of %0.3f ns is shorter than the cell's write time of %0.3f ns",
                       A_L, window_ns, write_ns));
      end else begin
        memory[A_L] = D_L;
      end
      write_open_ns = -1.0;
    end
  end

  always @(negedge cut_line)
    if (write_line === 1'b1) flag($sformatf("word %0d: cut ended inside the write window", A_L));
  always @(negedge WE)
    if (write_line === 1'b1) flag($sformatf("word %0d: write drivers off inside the write window", A_L));
  always @(D_L)
    if (write_line === 1'b1) flag($sformatf("word %0d: data changed inside the write window", A_L));

  // Sense and latch. The latch is transparent while STROBE is high, but a bitline that trips
  // during the pulse races its close, so the latch takes the sense output at the STROBE rise,
  // as the strobe-margin rows do. A sense stage that is off reads the precharged 1, and a
  // bitline of a 0 that is not falling yet counts as if it began to fall at the STROBE.
  always @(posedge STROBE) begin : sense
    real now_ns, trip_v, level, cell_v_per_ns;
    logic [15:0] word;
    now_ns = $realtime;
    strobe_rise_ns = now_ns;
    strobes++;
    word = memory[A_L];
    trip_v = pick(V_TRIP_FAST, V_TRIP_ECO);
    cell_v_per_ns = pick(I_CELL_UA_FAST, I_CELL_UA_ECO) / pick(C_BL_FF_FAST, C_BL_FF_ECO);
    if (SEN_B !== 1'b0) flag("STROBE with the sense stage off");
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      level = level_v(bit_index, now_ns);
      if (!known[bit_index]) sensed[bit_index] = 1'bx;
      else if (SEN_B !== 1'b0) sensed[bit_index] = 1'b1;
      else sensed[bit_index] = level >= trip_v;
      if (word[bit_index] === 1'b0) begin
        if (trip_ns[bit_index] < NEVER)
          strobe_margin_ns = smaller(strobe_margin_ns, now_ns - trip_ns[bit_index]);
        else if (level >= trip_v)
          strobe_margin_ns = smaller(strobe_margin_ns, -(level - trip_v) / cell_v_per_ns);
      end
    end
    ->latch_go;
  end

  // Check the STROBE pulse against the latch's capture time, its slower STROBE-to-Q delay
  always @(negedge STROBE) begin : strobe_width
    real width_ns;
    if (strobes > 0) begin
      width_ns = $realtime - strobe_rise_ns;
      strobe_width_margin_ns = smaller(strobe_width_margin_ns, width_ns - capture_ns());
      if (width_ns < capture_ns()) begin
        short_strobe = strobes;
        Q = 'x;
        flag($sformatf("STROBE pulse of %0.3f ns is shorter than the latch's capture time of %0.3f ns",
                       width_ns, capture_ns()));
      end
    end
  end

  // Change Q on the latch's falling and rising delays
  always begin : latch_output
    int serial;
    logic [15:0] value;
    real fall_ns, rise_ns;
    @(latch_go);
    serial = strobes;
    value = sensed;
    fall_ns = pick(T_STROBE_Q_FALL_NS_FAST, T_STROBE_Q_FALL_NS_ECO);
    rise_ns = pick(T_STROBE_Q_RISE_NS_FAST, T_STROBE_Q_RISE_NS_ECO);
    if (fall_ns < rise_ns) begin
      #(fall_ns) if (serial == strobes && serial != short_strobe) Q = Q & value;
      #(rise_ns - fall_ns) if (serial == strobes && serial != short_strobe) Q = value;
    end else begin
      #(rise_ns) if (serial == strobes && serial != short_strobe) Q = Q | value;
      #(fall_ns - rise_ns) if (serial == strobes && serial != short_strobe) Q = value;
    end
  end

  // Discharge the replica while RWL_EN is up with its precharge released, and raise DONE
  // once the discharge has lasted the replica delay in all
  always @(RWL_EN or RPRE_B) begin
    if (RWL_EN === 1'b1 && RPRE_B === 1'b1) begin
      if (!replica_running) begin
        replica_running = 1;
        replica_from_ns = $realtime;
        replica_serial++;
        ->replica_go;
      end
    end else if (replica_running) begin
      replica_running = 0;
      replica_spent_ns += $realtime - replica_from_ns;
      replica_serial++;
    end
  end

  always begin : replica_detector
    int serial;
    real remaining_ns;
    @(replica_go);
    serial = replica_serial;
    remaining_ns = pick(T_REPLICA_NS_FAST, T_REPLICA_NS_ECO) - replica_spent_ns;
    #(remaining_ns > 0.0 ? remaining_ns : 0.0);
    if (serial == replica_serial) DONE = 1'b1;
  end

  // Restore the replica, which a short precharge leaves part discharged
  always @(negedge RPRE_B) begin
    replica_precharge_ns = $realtime;
    release_serial++;
    ->release_go;
  end

  // The detector resets slower than the replica bitline restores, so DONE may fall after the
  // precharge has ended, once the bitline was restored and while no discharge has begun again.
  always begin : done_release
    int serial;
    real restore_ns;
    @(release_go);
    serial = release_serial;
    restore_ns = pick(T_REPLICA_RESTORE_NS_FAST, T_REPLICA_RESTORE_NS_ECO);
    #(pick(T_DONE_RELEASE_NS_FAST, T_DONE_RELEASE_NS_ECO));
    if (RPRE_B === 1'b0 && $realtime - replica_precharge_ns < restore_ns)
      #(restore_ns - ($realtime - replica_precharge_ns));
    if (serial == release_serial && !replica_running && (RPRE_B === 1'b0 || replica_spent_ns == 0.0))
      DONE = 1'b0;
  end

  always @(posedge RPRE_B) begin : replica_precharge_width
    real width_ns, restore_ns;
    if (replica_precharge_ns >= 0.0) begin
      width_ns = $realtime - replica_precharge_ns;
      restore_ns = pick(T_REPLICA_RESTORE_NS_FAST, T_REPLICA_RESTORE_NS_ECO);
      replica_restore_margin_ns = smaller(replica_restore_margin_ns, width_ns - restore_ns);
      if (width_ns < restore_ns) begin
        replica_spent_ns = replica_spent_ns * (1.0 - width_ns / restore_ns);
        flag($sformatf("replica precharge of %0.3f ns is shorter than its restore time of %0.3f ns",
                       width_ns, restore_ns));
      end else begin
        replica_spent_ns = 0.0;
      end
    end
  end

endmodule

/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on BLKSEQ */
/* verilator lint_on ZERODLY */
