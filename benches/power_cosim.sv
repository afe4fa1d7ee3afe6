// ramtof_ctrl in d_cosim, with one stop request for the power bench
`timescale 1ps/1ps

module power_cosim #(
  parameter integer CK0_DELAY_PS = 300,
  parameter integer CK8_DELAY_PS = 300,
  parameter bit CK0_ON_FALL = 1'b0,
  parameter integer STOP_CYCLE = 26,
  parameter integer DONE_CYCLE = 40
) (
  input  [22:0] din,
  output [22:0] dout
);

  wire [20:0] ctrl_out;
  reg         stop = 1'b0;
  reg         done = 1'b0;
  integer     cycles = 0;

  ramtof_ctrl_cosim #(.CK0_DELAY_PS(CK0_DELAY_PS), .CK8_DELAY_PS(CK8_DELAY_PS), .CK0_ON_FALL(CK0_ON_FALL)) ctrl (
    .din(din), .dout(ctrl_out)
  );

  // Count REF cycles after READY and request the stop on a REF edge itself, because an output
  // scheduled later than an input event makes the d_cosim shim step back in time
  always @(posedge ctrl.ref_clk)
    if (ctrl.ready) begin
      cycles = cycles + 1;
      stop = cycles == STOP_CYCLE;
      if (cycles == DONE_CYCLE) done = 1'b1;
    end

  assign dout = {ctrl_out, stop, done};

endmodule
