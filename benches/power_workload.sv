// ramtof_ctrl workload at 1 MS/s
`timescale 1ps/1ps

module power_workload;
  reg         REF = 1'b0, CK0 = 1'b0, CK8 = 1'b0, CKR = 1'b0, SCKL = 1'b0, PD = 1'b0, LOCK = 1'b0;
  reg  [15:0] SQ = 16'h00ff;
  wire        EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY;
  wire [12:0] CODE;
  integer     stop;

  ramtof_ctrl dut (.*);

  // Run the clocks at 250 MHz, CK0 1 ns after REF
  always #2000 REF = ~REF;
  initial begin #1000; forever #2000 CK0 = ~CK0; end
  initial begin #3000; forever #2000 CK8 = ~CK8; end
  initial begin #200; forever #2000 CKR = ~CKR; end

  // Wake, then record one stop every microsecond
  initial begin
    #100 PD = 1'b1;
    #10000 PD = 1'b0;
    #60000 LOCK = 1'b1;
    wait (READY);
    #100000;
    $dumpfile("workload.vcd");
    $dumpvars(0, power_workload.dut);
    // Fill each microsecond exactly, so the window holds four stops in 4 us
    for (stop = 0; stop < 4; stop = stop + 1) begin
      #(990000 + 1250 * stop);
      SQ = {SQ[14:0], SQ[15]} ^ 16'h0001;
      SCKL = 1'b1;
      #1000 SCKL = 1'b0;
      #(1000000 - 991000 - 1250 * stop);
    end
    $dumpoff;
    $display("workload done at %0t ps", $time);
    $finish;
  end
endmodule
