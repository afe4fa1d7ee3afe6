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

  // Encode the states as a thermometer, so that EN, RUN and RUNM are register outputs. Behind the
  // gated REF tree a decode after the state flops left RUNM past its REF cycle at ss_n40C_1v60.
  typedef enum logic [3:0] {
    OFF     = 4'b0000,
    BIAS    = 4'b0001,
    ACQUIRE = 4'b0011,
    MAIN    = 4'b0111,
    CONVERT = 4'b1111
  } state_t;

  state_t      state;
  logic        fast_q;
  logic        ready_q;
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

  // Stop both cycle toggles once READY has risen, because nothing reads them in conversion and each
  // toggling flop draws about 8 uW more than a held one at 250 MHz
  always_ff @(posedge CK0 or posedge down)
    if (down) main_toggle <= 1'b0;
    else if (RUNM && !state[3]) main_toggle <= ~main_toggle;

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
    else if (RUN && !state[3]) replica_toggle <= ~replica_toggle;

  always_ff @(negedge REF or posedge down)
    if (down) begin
      replica_seen <= 1'b0;
      replica_prev <= 1'b0;
    end else begin
      replica_seen <= replica_toggle;
      replica_prev <= replica_seen;
    end

  // Register the step on REF rising, so that the acquisition counters get a whole cycle
  always_ff @(posedge ref_wake or posedge down)
    if (down) replica_step <= 1'b0;
    else replica_step <= replica_seen ^ replica_prev;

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
    end else if (state[1] && !state[2] && !acquired) begin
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
  assign EN    = state[0];
  assign RUN   = state[1];
  // RUNM only arms the release cell, which starts the main ring on the next REF rising edge
  assign RUNM  = state[2];
  assign TRACK = RUN && !down;
  assign FAST  = fast_q;
  assign READY = ready_q;
  assign wake_enable = !state[3];

  // Register FAST, whose decode behind the gated tree ran past the next REF edge at ss_n40C_1v60
  always_ff @(posedge ref_wake or posedge down)
    if (down) fast_q <= 1'b0;
    else fast_q <= state[1] && !state[2] && boost && !acquired;

  // Retime READY on the ungated REF. Behind the gated tree, state[3] came too late for the REF
  // falling edge that releases counter A.
  always_ff @(posedge REF or posedge down)
    if (down) ready_q <= 1'b0;
    else ready_q <= state[3];

  // Release counter A from READY retimed on REF falling, which lies about 2 ns from every CK0
  // edge, and counter B from A's flag half a cycle later. Counter A counts from the CK0 edge that
  // samples the retimed READY, so the epoch stays on the REF edge on which READY rises.
  logic       ready_late;
  logic       release_a;
  logic       release_b;
  logic [8:0] count_a;
  logic [8:0] count_b;
  logic       odd_a;
  logic       odd_b;

  always_ff @(negedge REF or posedge down)
    if (down) ready_late <= 1'b0;
    else ready_late <= READY;

  always_ff @(posedge CK0 or posedge down)
    if (down) release_a <= 1'b0;
    else release_a <= ready_late;

  always_ff @(posedge CK8 or posedge down)
    if (down) release_b <= 1'b0;
    else release_b <= release_a;

  // Clear the counters synchronously, so they need no asynchronous-clear flops. Each keeps the
  // parity of its count in a flop of its own, so the next Gray code needs no conversion to binary.
  always_ff @(posedge CK0)
    if (!ready_late) begin
      count_a <= '0;
      odd_a   <= 1'b0;
    end else begin
      count_a <= gray_next(count_a, odd_a);
      odd_a   <= ~odd_a;
    end

  // Load B's first count from A's flag and clear the rest from B's own, so that only bit 0 and the
  // parity take the half-cycle path from CK0
  always_ff @(posedge CK8)
    if (!release_b) begin
      count_b <= {8'b0, release_a};
      odd_b   <= release_a;
    end else begin
      count_b <= gray_next(count_b, odd_b);
      odd_b   <= ~odd_b;
    end

  // Capture both counters at the end of the stop pulse. Its self-timed width (0.68 ns at
  // ff_1v98_105, 1.60 ns at ss_1v62_m40) follows a counter's clock-to-output over the corners, so
  // the capture keeps its margin on both sides of the counter's change.
  logic [8:0] captured_a;
  logic [8:0] captured_b;
  logic       stop_toggle;

  always_ff @(negedge SCKL) begin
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
  assign code_enable = !state[0] || (pending && READY);
  // Arm two REF cycles after READY. In the first cycle counter B has not started, and a stop
  // there took B's count plus one for the lowest fine codes (16 LSB high, wake bench at tt_1v80_25).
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

  // Take each counter for the stops sampled 0.5 to 2.5 ns after its ring edge
  always_comb begin
    if (fine >= 4'd2 && fine <= 4'd9) coarse = gray_to_binary(captured_a);
    else if (fine >= 4'd10) coarse = gray_to_binary(captured_b);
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
    if (!state[0]) CODE <= '0;
    else if (pending && READY) CODE <= {coarse, fine};

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int k = 7; k >= 0; k--) binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  // Flip bit 0 after an even count, otherwise the bit above the lowest one; the top bit wraps
  function automatic logic [8:0] gray_next(input logic [8:0] gray, input logic odd);
    logic [8:0] flip;
    logic       below_clear;
    flip = '0;
    below_clear = 1'b1;
    if (!odd) flip[0] = 1'b1;
    else begin
      for (int k = 0; k < 8; k++) begin
        flip[k + 1] = below_clear && gray[k];
        below_clear = below_clear && !gray[k];
      end
      if (below_clear) flip[8] = 1'b1;
    end
    return gray ^ flip;
  endfunction

endmodule
