// ramtof_ctrl self-checking testbench
`timescale 1ps/1ps

module logic_tb;

  localparam int PERIOD = 4000;
  localparam int HALF = PERIOD / 2;
  localparam int MAX_STOPS = 4096;
  // REF loss must take the logic down within two REF periods of REF's last edge
  localparam int LOSS_LIMIT = 2 * PERIOD;
  localparam int DEAD_LIMIT = 16000;
  localparam int VALID_LIMIT = 20000;
  localparam int ANCHOR_LIMIT = 4000000;
  localparam int TAIL = 40000;
  // A locked replica's CK0 trails REF slightly; a cold one runs at half frequency
  localparam int REPLICA_LAG = 60;
  localparam int SLOW_HALF = PERIOD;
  localparam int LOCK_LAG = 32000;

  // Reference, stopped at a level during a gap
  logic vref = 1'b0;
  logic ref_held = 1'b0;
  logic ref_level = 1'b0;
  wire  REF = ref_held ? ref_level : vref;

  always #HALF vref = ~vref;

  // Pins
  logic        PD = 1'bx;
  logic        SCKL = 1'b0;
  logic        CKR = 1'b0;
  logic        CK0 = 1'b0;
  logic        CK8 = 1'b1;
  logic [15:0] SQ = '0;
  wire         LOCK;
  wire         EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY;
  wire  [12:0] CODE;

  ramtof_ctrl dut (.*);

  // Run settings
  int ref_to_ck0 = 431;
  int counter_delay = 328;
  int sample_delay = 313;
  int capture_delay = 426;
  int pulse_width = 920;
  int arm_delay = 563;
  int slow_cycles = 0;

  // Main ring: released on the first REF rising edge after RUNM, held while RUNM is low. It
  // follows the bench reference, so it runs on through a REF gap as a free-running ring would.
  logic ck0_ideal = 1'b0;
  logic released = 1'b0;
  logic ring_on = 1'b0;

  always @(vref) ck0_ideal <= #(ref_to_ck0) vref;

  always @(posedge REF or negedge RUNM)
    if (RUNM !== 1'b1) released <= 1'b0;
    else released <= 1'b1;

  // Start the ring from its reset state, PH0 low, on a whole cycle
  always @(released or ck0_ideal)
    if (released !== 1'b1) ring_on = 1'b0;
    else if (!ck0_ideal) ring_on = 1'b1;

  wire ck0_pin = ring_on & ck0_ideal;
  wire ck8_pin = ring_on ? ~ck0_ideal : 1'b1;

  // Delay both counter clocks by the counter flops' clock-to-output, as the whole-macro runs do
  always @(ck0_pin) CK0 <= #(counter_delay) ck0_pin;
  always @(ck8_pin) CK8 <= #(counter_delay) ck8_pin;

  // Replica: runs while RUN is high, at half frequency for slow_cycles, then on REF's phase
  logic replica_locked = 1'b0;
  logic lock_late = 1'b0;

  always begin : replica
    CKR = 1'b0;
    replica_locked = 1'b0;
    wait (RUN === 1'b1);
    fork : running
      begin
        repeat (slow_cycles) begin
          #(SLOW_HALF) CKR = 1'b1;
          #(SLOW_HALF) CKR = 1'b0;
        end
        replica_locked = 1'b1;
        forever begin
          @(posedge vref);
          #(REPLICA_LAG) CKR = 1'b1;
          @(negedge vref);
          #(REPLICA_LAG) CKR = 1'b0;
        end
      end
      wait (RUN !== 1'b1);
    join_any
    disable running;
  end

  // LOCK reads high while the rings are held, and follows the replica's lock through a filter
  always @(replica_locked) lock_late <= #(LOCK_LAG) replica_locked;
  assign LOCK = (RUN === 1'b1) ? lock_late : 1'b1;

  // Stop receiver: arming latch transparent while STOP is low, one self-timed pulse per armed edge,
  // and disarmed from the pulse until ARM has fallen
  logic STOP = 1'b0;
  logic arm_late = 1'b0;
  logic armed = 1'b0;
  logic firing = 1'b0;
  logic disarm_held = 1'b0;

  always @(ARM) arm_late <= #(arm_delay) ARM;

  always @(firing or arm_late)
    if (firing) disarm_held = 1'b1;
    else if (arm_late !== 1'b1) disarm_held = 1'b0;

  always @(STOP or firing or arm_late or disarm_held)
    if (firing || disarm_held) armed = 1'b0;
    else if (!STOP) armed = arm_late === 1'b1;

  // Stops of the whole stimulus
  int          stop_run [MAX_STOPS];
  int          stop_kind [MAX_STOPS];
  int          stop_expected [MAX_STOPS];
  logic [15:0] stop_pattern [MAX_STOPS];
  bit          stop_fired [MAX_STOPS];
  bit          stop_reported [MAX_STOPS];
  longint      stop_edge [MAX_STOPS];
  int          stops = 0;
  int          pending [$];

  localparam int MUST = 0, IGNORE = 1, EITHER = 2, DROP = 3;

  // Results
  int   results;
  int   run_index = -1;
  int   failures = 0;
  int   run_failures = 0;

  task automatic fail(input int stop, input string what);
    failures++;
    run_failures++;
    $fdisplay(results, "fail %0d %0d %0t %s", run_index, stop, $time, what);
  endtask

  task automatic fire(input int index);
    longint edge_at;
    edge_at = $time;
    firing = 1'b1;
    stop_fired[index] = 1'b1;
    stop_edge[index] = edge_at;
    pending.push_back(index);
    if (stop_kind[index] == IGNORE) fail(index, "stop_converted");
    #(sample_delay) SQ = stop_pattern[index];
    #(capture_delay - sample_delay) SCKL = 1'b1;
    #(pulse_width) SCKL = 1'b0;
    firing = 1'b0;

    // Check that ARM is back at the receiver within the dead time while READY holds
    fork
      begin
        fork
          wait (arm_late === 1'b1 || READY !== 1'b1 || PD !== 1'b0);
          #(edge_at + DEAD_LIMIT - $time);
        join_any
        disable fork;
      end
    join
    if (arm_late !== 1'b1 && READY === 1'b1 && PD === 1'b0) fail(index, "dead_time_over_16ns");
  endtask

  task automatic pulse_stop(input int index, input int width);
    STOP = 1'b1;
    if (armed) fork fire(index); join_none
    #(width) STOP = 1'b0;
  endtask

  // Copy the stop's number for the pulse, which starts after the reader has moved on
  task automatic launch_stop(input int index, input int width);
    fork pulse_stop(index, width); join_none
  endtask

  // Drop what is pending when PD or a REF loss clears the logic
  task automatic flush(input string why);
    while (pending.size() > 0) begin
      if (stop_kind[pending[0]] == MUST) fail(pending[0], {"lost_at_", why});
      void'(pending.pop_front());
    end
  endtask

  // Read CODE at each VALID, one REF cycle each
  always @(posedge vref) begin
    #1;
    if (VALID === 1'b1) begin
      if (pending.size() == 0) fail(-1, "valid_without_stop");
      else begin
        int index;
        index = pending.pop_front();
        stop_reported[index] = 1'b1;
        $fdisplay(results, "code %0d %0d %0d %0d", run_index, index, CODE, stop_expected[index]);
        if (stop_kind[index] == DROP) fail(index, "dropped_stop_converted");
        else if (stop_kind[index] != IGNORE && stop_expected[index] >= 0 && CODE !== 13'(stop_expected[index]))
          fail(index, "wrong_code");
      end
    end else if (VALID !== 1'b0) fail(-1, "valid_unknown");
    while (pending.size() > 0 && $time - stop_edge[pending[0]] > VALID_LIMIT) begin
      if (stop_kind[pending[0]] != DROP) fail(pending[0], "no_valid");
      void'(pending.pop_front());
    end
  end

  // Hold every output low in power-down and after a REF loss
  bit quiet = 1'b0;
  bit loud = 1'b0;

  always @(posedge vref) begin
    #1;
    if (quiet && !loud && {EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY} !== 8'b0) begin
      loud = 1'b1;
      fail(-1, $sformatf("outputs_not_low_%b", {EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY}));
    end
  end

  // Boost never overlaps the main ring's start
  always @(posedge RUNM) if (FAST === 1'b1) fail(-1, "runm_under_boost");

  bit boosted = 1'b0;
  always @(posedge FAST) boosted = 1'b1;

  // Anchors of the stimulus times
  longint pd_at, wake_at, acquire_at, main_at, epoch_at;
  bit     pd_valid = 1'b0, wake_valid = 1'b0, acquire_valid = 1'b0, main_valid = 1'b0, epoch_valid = 1'b0;

  always @(PD)
    if (PD === 1'b1) begin
      pd_at = $time;
      pd_valid = 1'b1;
      wake_valid = 1'b0;
    end else if (PD === 1'b0) begin
      wake_at = $time;
      wake_valid = 1'b1;
      pd_valid = 1'b0;
    end

  always @(RUN)
    if (RUN === 1'b1) begin
      acquire_at = $time;
      acquire_valid = 1'b1;
    end else acquire_valid = 1'b0;

  always @(RUNM)
    if (RUNM === 1'b1) begin
      main_at = $time;
      main_valid = 1'b1;
    end else main_valid = 1'b0;

  always @(READY)
    if (READY === 1'b1) begin
      epoch_at = $time;
      epoch_valid = 1'b1;
      if (REF !== 1'b1 || ($time % PERIOD) != HALF) fail(-1, "ready_off_ref_edge");
      $fdisplay(results, "ready %0d %0t", run_index, $time);
    end else epoch_valid = 1'b0;

  task automatic wait_anchor(input string anchor, input longint offset, output bit ok);
    longint base;
    bit     valid;
    // Keep disable fork away from the stops and power-down already running
    fork
      begin
        fork
          if (anchor == "pd") wait (pd_valid);
          else if (anchor == "wake") wait (wake_valid);
          else if (anchor == "acquire") wait (acquire_valid);
          else if (anchor == "main") wait (main_valid);
          else if (anchor == "epoch") wait (epoch_valid);
          #(ANCHOR_LIMIT);
        join_any
        disable fork;
      end
    join
    valid = 1'b0;
    base = 0;
    if (anchor == "pd") begin valid = pd_valid; base = pd_at; end
    else if (anchor == "wake") begin valid = wake_valid; base = wake_at; end
    else if (anchor == "acquire") begin valid = acquire_valid; base = acquire_at; end
    else if (anchor == "main") begin valid = main_valid; base = main_at; end
    else if (anchor == "epoch") begin valid = epoch_valid; base = epoch_at; end
    ok = 1'b0;
    if (!valid) fail(-1, {"no_", anchor});
    else if (base + offset < $time) fail(-1, {"late_after_", anchor});
    else begin
      #(base + offset - $time);
      ok = 1'b1;
    end
  endtask

  // Stop REF at a level, check the fall to the safe state, and restart REF
  task automatic ref_gap(input int length, input int level, input string state);
    longint last;
    if (level) @(posedge vref);
    else @(negedge vref);
    ref_level = level[0];
    ref_held = 1'b1;
    last = $time;
    if (state == "acquire" && !(RUN === 1'b1 && RUNM === 1'b0)) fail(-1, "gap_not_in_acquisition");
    if (state == "convert" && READY !== 1'b1) fail(-1, "gap_not_in_conversion");
    #(LOSS_LIMIT + 1);
    if ({EN, RUN, TRACK} !== 3'b0) fail(-1, $sformatf("ref_loss_not_down_%b", {EN, RUN, TRACK}));
    flush("ref_loss");
    quiet = 1'b1;
    loud = 1'b0;
    #(last + length - $time);
    if (vref !== ref_level) @(vref);
    quiet = 1'b0;
    ref_held = 1'b0;
  endtask

  // Power down, with PD asynchronous to REF
  task automatic power_down(input int hold);
    PD = 1'b1;
    #1;
    flush("pd");
    quiet = 1'b1;
    loud = 1'b0;
    #(hold - 1);
    quiet = 1'b0;
    PD = 1'b0;
  endtask

  // Stimulus
  int     stimulus;
  string  word, name, anchor, kind, state;
  int     value, width, level, length, hold, expected, cold_run;
  int     offset;
  logic [15:0] pattern;
  bit     ok, skip;
  int     first_stop;

  task automatic end_run;
    #(TAIL);
    for (int k = first_stop; k < stops; k++) begin
      if (stop_kind[k] == MUST && !stop_fired[k]) fail(k, "not_converted");
      if (stop_kind[k] == DROP && !stop_fired[k]) fail(k, "not_captured");
    end
    if (cold_run && !boosted) fail(-1, "no_boost_on_slow_replica");
    $fdisplay(results, "runend %0d %0d", run_index, run_failures);
  endtask

  initial begin
    results = $fopen("logic_results.txt", "w");
    stimulus = $fopen("logic_stimulus.txt", "r");
    if (stimulus == 0) begin
      $fdisplay(results, "error no_stimulus");
      $fclose(results);
      $finish(0);
    end

    // Start from unknown registers; PD rises from unknown
    #1000;
    while ($fscanf(stimulus, "%s", word) == 1) begin
      // Icarus compares strings with == but not in a case statement
      if (word == "run") begin
        if (run_index >= 0) end_run();
        void'($fscanf(stimulus, "%s %d %d %d %d %d %d %d %d", name, hold, value, counter_delay,
                      sample_delay, capture_delay, pulse_width, arm_delay, slow_cycles));
        run_index++;
        run_failures = 0;
        first_stop = stops;
        skip = 1'b0;
        cold_run = slow_cycles > 0;
        boosted = 1'b0;
        $fdisplay(results, "run %0d %s", run_index, name);

        // Change the ring delays only while the rings are held in power-down
        fork power_down(hold); join_none
        #100;
        ref_to_ck0 = value;
      end else if (word == "stop") begin
        void'($fscanf(stimulus, "%s %d %d %h %s %d", anchor, offset, width, pattern, kind, expected));
        stop_run[stops] = run_index;
        stop_pattern[stops] = pattern;
        stop_expected[stops] = expected;
        stop_kind[stops] = kind == "must" ? MUST : kind == "ignore" ? IGNORE : kind == "either" ? EITHER : DROP;
        if (!skip) begin
          wait_anchor(anchor, offset, ok);
          if (!ok) skip = 1'b1;
          else launch_stop(stops, width);
        end
        if (skip && stop_kind[stops] == MUST) fail(stops, "not_applied");
        stops++;
      end else if (word == "gap") begin
        void'($fscanf(stimulus, "%s %d %d %d %s", anchor, offset, length, level, state));
        if (!skip) begin
          wait_anchor(anchor, offset, ok);
          if (!ok) skip = 1'b1;
          else ref_gap(length, level, state);
        end
      end else if (word == "pd") begin
        void'($fscanf(stimulus, "%s %d %d", anchor, offset, hold));
        if (!skip) begin
          wait_anchor(anchor, offset, ok);
          if (!ok) skip = 1'b1;
          else power_down(hold);
        end
      end else begin
        $fdisplay(results, "error unknown_word %s", word);
        failures++;
      end
    end
    if (run_index >= 0) end_run();
    $fdisplay(results, "done %0d %0d %0d", failures, run_index + 1, stops);
    $fclose(results);
    $finish(0);
  end

endmodule
