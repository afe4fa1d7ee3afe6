// ramtof_ctrl in d_cosim
`timescale 1ps/1ps

module ramtof_ctrl_cosim #(
  parameter integer CK0_DELAY_PS = 300,
  parameter integer CK8_DELAY_PS = 300,
  parameter bit CK0_ON_FALL = 1'b0
) (
  input  [22:0] din,
  output [20:0] dout
);

  // Hold each input's last known level while its bridge reports unknown, so an edge through the
  // unknown band reaches the logic once.
  reg  [22:0] known = 23'b0;
  integer     bit_index;
  always @(din)
    for (bit_index = 0; bit_index < 23; bit_index = bit_index + 1)
      if (din[bit_index] === 1'b0 || din[bit_index] === 1'b1) known[bit_index] = din[bit_index];

  wire        ref_clk = known[22];
  wire        ck0     = known[21];
  wire        ck8     = known[20];
  wire        ckr     = known[19];
  wire        sckl    = known[18];
  wire        pd      = known[17];
  wire        lock    = known[16];
  wire [15:0] sq      = known[15:0];

  // Delay both counter clocks by the routed clock tree, count-to-capture wire and setup, less the
  // stop pulse's own tree, so that a capture at the SCKL pin takes the count that the routed capture
  // flops take. SCKL itself is not delayed, because ARM follows it straight to an output, and an
  // output event later than its input makes the d_cosim shim step back in time; the output delay
  // covers SCKL to ARM instead. Transport delay keeps every edge.
  reg ck0_late = 1'b0;
  reg ck8_late = 1'b0;
  always @(ck0) ck0_late <= #(CK0_DELAY_PS) ck0;
  always @(ck8) ck8_late <= #(CK8_DELAY_PS) ck8;

  wire        en, run, runm, track, fast, arm, valid, ready;
  wire [12:0] code;

  ramtof_ctrl #(.CK0_ON_FALL(CK0_ON_FALL)) dut (
    .REF(ref_clk), .CK0(ck0_late), .CK8(ck8_late), .CKR(ckr), .SCKL(sckl), .SQ(sq),
    .PD(pd), .LOCK(lock), .EN(en), .RUN(run), .RUNM(runm), .TRACK(track), .FAST(fast),
    .ARM(arm),
    .CODE(code), .VALID(valid), .READY(ready)
  );

  assign dout = {en, run, runm, track, fast, arm, valid, ready, code};

  // Log events for the bench
  integer events;
  initial events = $fopen("ctrl_events.txt", "w");

  // Log the sequence as 0 (off) to 4 (converting). Converting is taken from READY itself, which
  // rises a REF cycle after the state register enters it.
  wire [2:0] sequence_step = ready ? 3'd4 : dut.state[2] ? 3'd3 : dut.state[1] ? 3'd2 : dut.state[0] ? 3'd1 : 3'd0;

  always @(sequence_step)
    if (^sequence_step !== 1'bx) begin
      $fwrite(events, "state %0t %0d\n", $time, sequence_step);
      $fflush(events);
    end

  always @(fast) begin
    $fwrite(events, "fast %0t %0d\n", $time, fast);
    $fflush(events);
  end

  always @(dut.count_a) $fwrite(events, "count_a %0t %0d\n", $time, dut.count_a);
  always @(dut.count_b) $fwrite(events, "count_b %0t %0d\n", $time, dut.count_b);

  always @(posedge sckl) begin
    $fwrite(events, "stop %0t\n", $time);
    $fflush(events);
  end

  // The counts are captured at the end of the stop pulse
  always @(negedge sckl) begin
    $fwrite(events, "capture %0t\n", $time);
    $fflush(events);
  end

  always @(posedge valid) begin
    #1 $fwrite(events, "code %0t %0d %0d\n", $time, code, code[3:0]);
    $fflush(events);
  end

endmodule
