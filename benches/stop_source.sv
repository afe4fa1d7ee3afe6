// Stop sweep for the whole-macro bench
`timescale 1ps/1ps

module stop_source #(
  parameter integer STOPS = 64,
  parameter integer FIRST_PS = 20300,
  parameter integer STEP_PS = 16125,
  parameter integer WIDTH_PS = 4000,
  parameter integer TAIL_PS = 20000
) (
  input      ready,
  output reg stop = 1'b0,
  output reg done = 1'b0
);

  time    epoch;
  integer index;

  // Start the sweep from READY, so no simulated time is spent waiting for the slowest corner
  initial begin
    wait (ready === 1'b1);
    epoch = $time;
    for (index = 0; index < STOPS; index = index + 1) begin
      #(epoch + FIRST_PS + index * STEP_PS - $time);
      stop = 1'b1;
      #(WIDTH_PS);
      stop = 1'b0;
    end
    #(TAIL_PS);
    done = 1'b1;
  end

endmodule
