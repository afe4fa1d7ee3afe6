// ramtof_ctrl and the stop sweep in one d_cosim
`timescale 1ps/1ps

module macro_cosim #(
  parameter integer CLOCK_TO_Q_PS = 300,
  parameter bit CK0_ON_FALL = 1'b0,
  parameter integer STOPS = 64,
  parameter integer FIRST_PS = 20300,
  parameter integer STEP_PS = 16125,
  parameter integer WIDTH_PS = 4000,
  parameter integer TAIL_PS = 20000
) (
  input  [22:0] din,
  output [22:0] dout
);

  wire [20:0] ctrl_out;
  wire        stop;
  wire        done;

  // Share one Icarus run, because d_cosim loads the Icarus runtime once per ngspice process
  ramtof_ctrl_cosim #(.CLOCK_TO_Q_PS(CLOCK_TO_Q_PS), .CK0_ON_FALL(CK0_ON_FALL)) ctrl (
    .din(din), .dout(ctrl_out)
  );

  stop_source #(
    .STOPS(STOPS), .FIRST_PS(FIRST_PS), .STEP_PS(STEP_PS), .WIDTH_PS(WIDTH_PS), .TAIL_PS(TAIL_PS)
  ) sweep (.ready(ctrl.ready), .stop(stop), .done(done));

  assign dout = {ctrl_out, stop, done};

endmodule
