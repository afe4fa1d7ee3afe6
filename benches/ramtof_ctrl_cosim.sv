// ramtof_ctrl in d_cosim
`timescale 1ps/1ps

module ramtof_ctrl_cosim #(
  parameter integer CLOCK_TO_Q_PS = 300,
  parameter bit CK0_ON_FALL = 1'b0
) (
  input  [22:0] din,
  output [19:0] dout
);

  wire        ref_clk = din[22];
  wire        ck0     = din[21];
  wire        ck8     = din[20];
  wire        ckr     = din[19];
  wire        sckl    = din[18];
  wire        pd      = din[17];
  wire        lock    = din[16];
  wire [15:0] sq      = din[15:0];

  // Delay both counter clocks by the corner's Liberty clock-to-output, so each count changes when a
  // routed counter's would; transport delay keeps every edge.
  reg ck0_late = 1'b0;
  reg ck8_late = 1'b0;
  always @(ck0) ck0_late <= #(CLOCK_TO_Q_PS) ck0;
  always @(ck8) ck8_late <= #(CLOCK_TO_Q_PS) ck8;

  wire        en, run, runm, track, arm, valid, ready;
  wire [12:0] code;

  ramtof_ctrl #(.CK0_ON_FALL(CK0_ON_FALL)) dut (
    .REF(ref_clk), .CK0(ck0_late), .CK8(ck8_late), .CKR(ckr), .SCKL(sckl), .SQ(sq),
    .PD(pd), .LOCK(lock), .EN(en), .RUN(run), .RUNM(runm), .TRACK(track), .ARM(arm),
    .CODE(code), .VALID(valid), .READY(ready)
  );

  assign dout = {en, run, runm, track, arm, valid, ready, code};

  // Log events for the bench
  integer events;
  initial events = $fopen("ctrl_events.txt", "w");

  always @(dut.state) begin
    $fwrite(events, "state %0t %0d\n", $time, dut.state);
    $fflush(events);
  end

  always @(dut.count_a) $fwrite(events, "count_a %0t %0d\n", $time, dut.count_a);
  always @(dut.count_b) $fwrite(events, "count_b %0t %0d\n", $time, dut.count_b);

  always @(posedge sckl) begin
    $fwrite(events, "stop %0t\n", $time);
    $fflush(events);
  end

  always @(posedge valid) begin
    #1 $fwrite(events, "code %0t %0d %0d\n", $time, code, code[3:0]);
    $fflush(events);
  end

endmodule
