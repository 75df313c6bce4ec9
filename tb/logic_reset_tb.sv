// Unknown outputs of the model and its trim search in power-down and after release

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real CLOCK_NS = 1000.0;

  real        rf_in = 0.0;
  logic       clk = 1'b0;
  logic       pd;
  logic [1:0] thr = 2'd2;
  logic       dout;
  logic       ready;
  logic [5:0] trim;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(thr),
    .dout(dout), .ready(ready), .trim(trim)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // DOUT, READY, TRIM[5:0] and SEARCH, each flagged once if ever unknown in a window
  logic [8:0] outputs;
  logic [8:0] unknown_in_reset = '0;
  logic [8:0] unknown_after = '0;
  bit         sampling_reset = 1'b0;
  bit         sampling_after = 1'b0;

  assign outputs = {dout, ready, dut.search, trim};

  always @(clk) begin
    #(CLOCK_NS / 4.0);
    for (int i = 0; i < 9; i++) begin
      if (sampling_reset && $isunknown(outputs[i])) unknown_in_reset[i] = 1'b1;
      if (sampling_after && $isunknown(outputs[i])) unknown_after[i] = 1'b1;
    end
  end

  int unknown_outputs;

  initial begin
    pd = 1'b1;

    // pd from time zero, a few clocks to settle, then four sampled clocks
    repeat (3) @(negedge clk);
    sampling_reset = 1'b1;
    repeat (4) @(negedge clk);
    sampling_reset = 1'b0;

    // After release, through the search and past ready
    #250 pd = 1'b0;
    sampling_after = 1'b1;
    repeat (40) @(negedge clk);
    sampling_after = 1'b0;
    if (ready !== 1'b1) $display("note: ready %b 40 clocks after release", ready);

    unknown_outputs = $countones(unknown_in_reset) + $countones(unknown_after);
    $display("unknown in power-down (dout ready search trim5..0): %b", unknown_in_reset);
    $display("unknown after release (dout ready search trim5..0): %b", unknown_after);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
