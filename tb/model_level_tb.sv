// RF level at which the model's envelope steps by 1 mV, found by bisection in dBm

`timescale 1ns / 1ps

module model_level_tb;

  real  rf_in;
  logic clk;
  logic pd;
  logic dout;
  logic ready;
  logic [5:0] trim;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(2'd0),
    .dout(dout), .ready(ready), .trim(trim)
  );

  // Same pulse as the transistor runs: 2.5 us of carrier after idle. The idle time lets a
  // large envelope fall at the sink's slew first.
  task automatic envelope_step(input real dbm, output real step_mv);
    real idle_mv;
    rf_in = 0.0;
    #20000;
    idle_mv = dut.envelope;
    rf_in = dut.emf_of_dbm(dbm);
    #2500;
    step_mv = dut.envelope - idle_mv;
  endtask

  real low_dbm;
  real high_dbm;
  real middle_dbm;
  real step_mv;
  integer iteration;

  initial begin
    clk = 1'b0;
    pd = 1'b0;
    rf_in = 0.0;
    #20000;

    low_dbm = -90.0;
    high_dbm = -20.0;
    envelope_step(low_dbm, step_mv);
    if (!(step_mv < 1.0)) $fatal(1, "model level: %0.3f mV at %0.1f dBm", step_mv, low_dbm);
    envelope_step(high_dbm, step_mv);
    if (!(step_mv > 1.0)) $fatal(1, "model level: %0.3f mV at %0.1f dBm", step_mv, high_dbm);

    for (iteration = 0; iteration < 30; iteration++) begin
      middle_dbm = (low_dbm + high_dbm) / 2.0;
      envelope_step(middle_dbm, step_mv);
      if (step_mv < 1.0) low_dbm = middle_dbm;
      else high_dbm = middle_dbm;
    end

    $display("rf_1mv_dbm = %0.4f", (low_dbm + high_dbm) / 2.0);
    $display("rfin_40dbm_mv = %0.3f", 1e3 * dut.match_gain * dut.emf_of_dbm(-40.0));
    $finish;
  end

endmodule
