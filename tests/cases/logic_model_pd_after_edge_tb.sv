// Test case: DOUT while pd is high, with pd raised 10 ns after a rising edge that decides 1

`timescale 1ns / 1ps

module logic_model_pd_after_edge_tb;

  real        rf_in = 0.0;
  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] thr = 2'd0;
  logic       dout;
  logic       ready;
  logic [5:0] trim;
  int         high_ns = 0;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(thr),
    .dout(dout), .ready(ready), .trim(trim)
  );

  always #500 clk = ~clk;

  initial begin
    repeat (3) @(negedge clk);
    #250 pd = 1'b0;
    wait (ready === 1'b1);

    // 5 mV more offset after the search, so every decision is a 1
    dut.extra_offset_mv = 5.0;
    repeat (3) @(negedge clk);
    if (dout !== 1'b1) $fatal(1, "pd after edge: dout %b before pd, expected 1", dout);

    @(posedge clk);
    #10 pd = 1'b1;
    repeat (200) begin
      #5;
      if (dout !== 1'b0) high_ns = high_ns + 5;
    end
    $display("dout_not_low_in_pd_ns = %0d", high_ns);
    $finish;
  end

endmodule
