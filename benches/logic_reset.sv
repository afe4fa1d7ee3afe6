// ramtof_ctrl outputs after reset
`timescale 1ps/1ps

module logic_reset;

  logic        REF, CK0, CK8, CKR, SCKL, PD, LOCK;
  logic [15:0] SQ;
  wire         EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY;
  wire  [12:0] CODE;

  ramtof_ctrl dut (.*);

  function automatic int unknown_bits(input logic [12:0] bits, input int width);
    int count = 0;
    for (int k = 0; k < width; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count(input string when);
    $display("unknown %s control %0d code %0d", when,
             unknown_bits({5'b0, EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY}, 8), unknown_bits(CODE, 13));
  endtask

  initial begin
    // Leave every input unknown, as while the supply ramps
    {REF, CK0, CK8, CKR, SCKL, PD, LOCK} = 'x;
    SQ = 'x;
    #1000;

    // Raise PD with REF stopped and the rings held
    PD = 1'b1;
    REF = 1'b0;
    CK0 = 1'b0;
    CK8 = 1'b1;
    CKR = 1'b0;
    SCKL = 1'b0;
    LOCK = 1'b1;
    SQ = '0;
    #40000;
    count("ref_stopped");

    // Run REF with PD still high
    repeat (10) begin
      #2000 REF = 1'b1;
      #2000 REF = 1'b0;
    end
    #1000;
    count("ref_running");
    $display("reset done");
    $finish(0);
  end

endmodule
