// ramtof conversion control

module ramtof_ctrl #(
  parameter int BIAS_CYCLES = 12,
  parameter int LOCK_CYCLES = 4,
  parameter int BOOST_LOCK_CYCLES = 4,
  parameter int BOOST_WAIT_CYCLES = 96,
  parameter int READY_CYCLES = 16,
  parameter int MAIN_START_CYCLES = 4,
  // Sample the CK0 domain on the REF falling edge when CK0 lies within 1 ns of a REF rising edge.
  parameter bit CK0_ON_FALL = 1'b0
) (
  input  logic        REF,
  input  logic        CK0,
  input  logic        CK8,
  input  logic        CKR,
  input  logic        SCKL,
  input  logic [15:0] SQ,
  input  logic        PD,
  input  logic        LOCK,
  output logic        EN,
  output logic        RUN,
  output logic        RUNM,
  output logic        TRACK,
  output logic        FAST,
  output logic        ARM,
  output logic [12:0] CODE,
  output logic        VALID,
  output logic        READY
);

  typedef enum logic [2:0] {OFF, BIAS, ACQUIRE, MAIN, CONVERT} state_t;

  state_t      state;
  logic [4:0]  cycles;
  logic [1:0]  wake_sync;
  logic [1:0]  lock_sync;
  logic        down;
  logic        ref_lost;
  logic [1:0]  low_count;
  logic [1:0]  high_count;

  // Gate REF for the wake and acquisition registers once READY is up, and for CODE between results
  logic ref_wake;
  logic ref_code;
  logic wake_enable;
  logic code_enable;
  logic wake_open;
  logic code_open;

  always_latch
    if (!REF) begin
      wake_open = wake_enable;
      code_open = code_enable;
    end

  assign ref_wake = REF & wake_open;
  assign ref_code = REF & code_open;

  // Count replica cycles in each REF phase from RUN on. CKR glitches while the replica leaves
  // reset, so the first two REF cycles after RUN are skipped.
  logic [1:0] run_age;
  logic       watching;

  always_ff @(posedge CKR or posedge REF)
    if (REF) low_count <= 2'd0;
    else if (watching && low_count != 2'd3) low_count <= low_count + 2'd1;

  always_ff @(posedge CKR or negedge REF)
    if (!REF) high_count <= 2'd0;
    else if (watching && high_count != 2'd3) high_count <= high_count + 2'd1;

  assign ref_lost = low_count[1] | high_count[1];
  assign down = PD | ref_lost;

  always_ff @(posedge ref_wake or posedge down)
    if (down) run_age <= 2'd0;
    else if (RUN && run_age != 2'd3) run_age <= run_age + 2'd1;

  assign watching = run_age == 2'd3;

  // Synchronise wake and lock
  always_ff @(posedge ref_wake or posedge down)
    if (down) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], 1'b1};

  always_ff @(posedge ref_wake or posedge down)
    if (down) lock_sync <= 2'b00;
    else lock_sync <= {lock_sync[0], LOCK};

  // Sample the main ring's cycle toggle on the REF edge away from CK0
  logic main_toggle;
  logic main_seen;
  logic main_prev;
  logic main_step;

  always_ff @(posedge CK0 or posedge down)
    if (down) main_toggle <= 1'b0;
    else if (RUNM) main_toggle <= ~main_toggle;

  generate
    if (CK0_ON_FALL) begin : g_main_fall
      always_ff @(negedge REF or posedge down)
        if (down) main_seen <= 1'b0;
        else main_seen <= main_toggle;
    end else begin : g_main_rise
      always_ff @(posedge ref_wake or posedge down)
        if (down) main_seen <= 1'b0;
        else main_seen <= main_toggle;
    end
  endgenerate

  always_ff @(posedge ref_wake or posedge down)
    if (down) main_prev <= 1'b0;
    else main_prev <= main_seen;

  assign main_step = main_seen ^ main_prev;

  // Sample the replica's cycle toggle on REF falling, away from its locked edge. The lock
  // detector's threshold comes from the ring bias, so it cannot see a replica that has not started.
  logic replica_toggle;
  logic replica_seen;
  logic replica_prev;
  logic replica_step;

  always_ff @(posedge CKR or posedge down)
    if (down) replica_toggle <= 1'b0;
    else if (RUN) replica_toggle <= ~replica_toggle;

  always_ff @(negedge REF or posedge down)
    if (down) begin
      replica_seen <= 1'b0;
      replica_prev <= 1'b0;
    end else begin
      replica_seen <= replica_toggle;
      replica_prev <= replica_seen;
    end

  assign replica_step = replica_seen ^ replica_prev;

  // Boost the loop while fewer than 12 of 16 REF cycles show a replica step, which a replica
  // near REF never gives. End the boost once sixteen cycles in a row have shown one step each and
  // LOCK has then held for BOOST_LOCK_CYCLES more. LOCK reads high while the ring has no bias, so
  // it counts only after the step run. Leaving the boost with the replica's phase still out of the
  // lock window started the slow gear's long tail (0.4 ns at tt_1v80_25). At ff_1v98_105 the
  // boosted gear holds a static error of about 0.25 ns, outside the window, so the boost also ends
  // BOOST_WAIT_CYCLES after the step run.
  logic [3:0] window;
  logic [2:0] misses;
  logic [3:0] step_run;
  logic [2:0] boost_lock;
  logic [6:0] boost_wait;
  logic       boost;
  logic       acquired;

  always_ff @(posedge ref_wake or posedge down)
    if (down) begin
      window     <= '0;
      misses     <= '0;
      step_run   <= '0;
      boost_lock <= '0;
      boost_wait <= '0;
      boost      <= 1'b0;
      acquired   <= 1'b0;
    end else if (state == ACQUIRE && !acquired) begin
      window <= window + 4'd1;
      if (window == 4'd15) misses <= '0;
      else if (!replica_step && misses != 3'd5) misses <= misses + 3'd1;
      if (misses == 3'd5) boost <= 1'b1;

      if (!replica_step) step_run <= '0;
      else if (step_run != 4'd15) step_run <= step_run + 4'd1;

      if (step_run != 4'd15 || !replica_step || !lock_sync[1]) boost_lock <= '0;
      else if (boost_lock == 3'(BOOST_LOCK_CYCLES - 1)) acquired <= 1'b1;
      else boost_lock <= boost_lock + 3'd1;

      if (step_run == 4'd15) begin
        if (boost_wait == 7'(BOOST_WAIT_CYCLES - 1)) acquired <= 1'b1;
        else boost_wait <= boost_wait + 7'd1;
      end
    end

  // Sequence wake-up
  always_ff @(posedge ref_wake or posedge down)
    if (down) begin
      state  <= OFF;
      cycles <= '0;
    end else begin
      case (state)
        OFF:
          if (wake_sync[1]) begin
            state  <= BIAS;
            cycles <= '0;
          end
        BIAS:
          if (cycles == 5'(BIAS_CYCLES - 1)) begin
            state  <= ACQUIRE;
            cycles <= '0;
          end else cycles <= cycles + 5'd1;
        // Count lock only in the slow gear, so the main ring never starts under the boost
        ACQUIRE:
          if (!lock_sync[1] || !replica_step || (boost && !acquired)) cycles <= '0;
          else if (cycles == 5'(LOCK_CYCLES - 1)) begin
            state  <= MAIN;
            cycles <= '0;
          end else cycles <= cycles + 5'd1;
        MAIN:
          if (!lock_sync[1] || (cycles >= 5'(MAIN_START_CYCLES) && !main_step)) cycles <= '0;
          else if (cycles == 5'(READY_CYCLES - 1)) begin
            state  <= CONVERT;
            cycles <= '0;
          end else cycles <= cycles + 5'd1;
        default: ;
      endcase
    end

  // Drive the analog enables, the hold switch first
  assign EN    = state != OFF;
  assign RUN   = state == ACQUIRE || state == MAIN || state == CONVERT;
  // RUNM only arms the release cell, which starts the main ring on the next REF rising edge
  assign RUNM  = state == MAIN || state == CONVERT;
  assign TRACK = RUN && !down;
  assign FAST  = state == ACQUIRE && boost && !acquired;
  assign READY = state == CONVERT;
  assign wake_enable = state != CONVERT;

  // Release counter A from READY retimed on REF falling, which lies about 2 ns from every CK0
  // edge, and counter B from A's flag half a cycle later. Counter A counts from the CK0 edge that
  // samples the retimed READY, so the epoch stays on the REF edge on which READY rises.
  logic       ready_late;
  logic       release_a;
  logic [8:0] count_a;
  logic [8:0] count_b;

  always_ff @(negedge REF or posedge down)
    if (down) ready_late <= 1'b0;
    else ready_late <= READY;

  always_ff @(posedge CK0 or posedge down)
    if (down) release_a <= 1'b0;
    else release_a <= ready_late;

  // Clear the counters synchronously, so they need no asynchronous-clear flops
  always_ff @(posedge CK0)
    if (!ready_late) count_a <= '0;
    else count_a <= gray_increment(count_a);

  always_ff @(posedge CK8)
    if (!release_a) count_b <= '0;
    else count_b <= gray_increment(count_b);

  // Capture both counters on the stop pulse
  logic [8:0] captured_a;
  logic [8:0] captured_b;
  logic       stop_toggle;

  always_ff @(posedge SCKL) begin
    captured_a <= count_a;
    captured_b <= count_b;
  end

  always_ff @(posedge SCKL or posedge down)
    if (down) stop_toggle <= 1'b0;
    else stop_toggle <= ~stop_toggle;

  // Hand the stop over to REF and re-arm
  logic [1:0] toggle_sync;
  logic       toggle_copy;
  logic       pending;

  always_ff @(posedge REF or posedge down)
    if (down) toggle_sync <= 2'b00;
    else toggle_sync <= {toggle_sync[0], stop_toggle};

  assign pending = toggle_sync[1] ^ toggle_copy;
  assign code_enable = state == OFF || (pending && READY);
  // Arm two REF cycles after READY. In the first cycle counter B has not started, and a stop
  // there took B's count plus one for a fine code below 6 (16 LSB high, wake bench at tt_1v80_25).
  logic [1:0] ready_age;

  always_ff @(posedge REF or posedge down)
    if (down) ready_age <= 2'b00;
    else ready_age <= {ready_age[0], READY};

  assign ARM = READY && ready_age[1] && !(stop_toggle ^ toggle_copy);

  // Decode the held samples
  logic [15:0] corrected;
  logic [3:0]  fine;
  logic [8:0]  coarse;

  always_comb begin
    for (int k = 0; k < 16; k++)
      corrected[k] = (SQ[(k + 15) % 16] & SQ[k]) | (SQ[k] & SQ[(k + 1) % 16])
                   | (SQ[(k + 15) % 16] & SQ[(k + 1) % 16]);
    fine = 4'd0;
    for (int k = 15; k >= 0; k--)
      if (corrected[k] && !corrected[(k + 1) % 16]) fine = 4'(k);
  end

  // Take a count at least 1.5 ns after its clock. At ss_1v62_m40 a count settles about 1 ns after
  // its ring edge, as late as the capture pulse of a stop 1 ns after that edge.
  always_comb begin
    if (fine >= 4'd6 && fine <= 4'd13) coarse = gray_to_binary(captured_a);
    else if (fine >= 4'd14) coarse = gray_to_binary(captured_b);
    else coarse = gray_to_binary(captured_b) + 9'd1;
  end

  always_ff @(posedge REF or posedge down)
    if (down) begin
      toggle_copy <= 1'b0;
      VALID       <= 1'b0;
    end else begin
      VALID <= pending && READY;
      if (pending) toggle_copy <= toggle_sync[1];
    end

  // Clear CODE while the macro sleeps, which needs REF but no asynchronous clear
  always_ff @(posedge ref_code)
    if (state == OFF) CODE <= '0;
    else if (pending && READY) CODE <= {coarse, fine};

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int k = 7; k >= 0; k--) binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  function automatic logic [8:0] gray_increment(input logic [8:0] gray);
    logic [8:0] binary;
    binary = gray_to_binary(gray) + 9'd1;
    return binary ^ (binary >> 1);
  endfunction

endmodule
