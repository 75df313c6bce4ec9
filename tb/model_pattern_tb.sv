// OOK pattern through the model after a wake-up, counting bits and decisions in error

`timescale 1ns / 1ps

module model_pattern_tb;

  localparam real CLOCK_NS = 1000.0;

  real  rf_in;
  logic clk;
  logic pd;
  logic [1:0] thr;
  logic dout;
  logic ready;
  logic [5:0] trim;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(thr),
    .dout(dout), .ready(ready), .trim(trim)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Run settings
  real    level_dbm;
  integer bit_count;
  integer bit_clocks;
  integer pattern;
  integer use_prbs;
  integer thr_setting;

  initial begin
    if (!$value$plusargs("level_dbm=%f", level_dbm)) level_dbm = -45.0;
    if (!$value$plusargs("bits=%d", bit_count)) bit_count = 8;
    if (!$value$plusargs("bit_clocks=%d", bit_clocks)) bit_clocks = 10;
    if (!$value$plusargs("pattern=%h", pattern)) pattern = 'hB2;
    if (!$value$plusargs("prbs=%d", use_prbs)) use_prbs = 0;
    if (!$value$plusargs("thr=%d", thr_setting)) thr_setting = 2;
  end

  // Bit source: the pattern MSB first, or PRBS-9
  logic [8:0] lfsr;

  function automatic logic next_bit(input integer index);
    logic value;
    if (use_prbs != 0) begin
      value = lfsr[8] ^ lfsr[4];
      lfsr = {lfsr[7:0], value};
      return value;
    end
    return pattern[(bit_count - 1 - index) % 32];
  endfunction

  // Each bit is judged on the decisions from its third clock to its last, so the detector
  // gets two clocks to rise or fall.
  integer bit_errors;
  integer decision_errors;
  integer decisions;
  integer index;
  integer clock;
  logic   sent;
  logic   bit_bad;

  initial begin
    clk = 1'b0;
    pd = 1'b1;
    rf_in = 0.0;
    thr = 2'd2;
    lfsr = 9'h1FF;
    bit_errors = 0;
    decision_errors = 0;
    decisions = 0;
    #1;
    thr = thr_setting[1:0];

    #(2 * CLOCK_NS) pd = 1'b0;
    wait (ready === 1'b1);
    repeat (5) @(posedge clk);

    for (index = 0; index < bit_count; index++) begin
      sent = next_bit(index);
      rf_in = sent ? dut.emf_of_dbm(level_dbm) : 0.0;
      bit_bad = 1'b0;
      for (clock = 0; clock < bit_clocks; clock++) begin
        @(posedge clk);
        #(CLOCK_NS / 2.0);
        if (clock >= 2) begin
          decisions++;
          if (dout !== sent) begin
            decision_errors++;
            bit_bad = 1'b1;
          end
        end
      end
      if (bit_bad) bit_errors++;
    end

    $display("pattern_errors = %0d", bit_errors);
    $display("pattern_bits = %0d", bit_count);
    $display("pattern_decision_errors = %0d", decision_errors);
    $display("pattern_decisions = %0d", decisions);
    $display("pattern_trim = %0d", trim);
    $finish;
  end

  // The run stops on a READY that never comes.
  initial begin
    #(200 * CLOCK_NS);
    if (ready !== 1'b1) $fatal(1, "model pattern: READY low after 200 clocks");
  end

endmodule
