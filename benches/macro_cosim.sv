// ramtof_ctrl in d_cosim, with the end of the macro bench's sweep
`timescale 1ps/1ps

module macro_cosim #(
  parameter integer CK0_DELAY_PS = 300,
  parameter integer CK8_DELAY_PS = 300,
  parameter bit CK0_ON_FALL = 1'b0,
  parameter integer CODES = 65
) (
  input  [22:0] din,
  output [21:0] dout
);

  wire [20:0] ctrl_out;
  reg         done = 1'b0;
  integer     valid_count = 0;

  ramtof_ctrl_cosim #(.CK0_DELAY_PS(CK0_DELAY_PS), .CK8_DELAY_PS(CK8_DELAY_PS), .CK0_ON_FALL(CK0_ON_FALL)) ctrl (
    .din(din), .dout(ctrl_out)
  );

  // Raise DONE on the VALID edge itself, because an output scheduled later than an input event
  // makes the d_cosim shim step back in time
  always @(posedge ctrl.valid) begin
    valid_count = valid_count + 1;
    if (valid_count == CODES) done = 1'b1;
  end

  assign dout = {ctrl_out, done};

endmodule
