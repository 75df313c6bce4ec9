// Self-checking bench of trim_search inside the real-number model, RF input idle

`timescale 1ns / 1ps

module logic_model_tb;

  localparam real CLOCK_NS    = 1000.0;
  localparam real EPSILON_MV  = 1e-9;
  localparam int  READY_EDGE  = 2 + 20 + 6 + 1;
  localparam int  EDGE_LIMIT  = 100;
  localparam int  HOLD_CLOCKS = 5;

  real        rf_in = 0.0;
  logic       clk = 1'b0;
  logic       pd;
  logic [1:0] thr = 2'd0;
  logic       dout;
  logic       ready;
  logic [5:0] trim;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(thr),
    .dout(dout), .ready(ready), .trim(trim)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Check counting
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string message);
    checks++;
    if (ok) $display("pass: %s", message);
    else begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, message);
    end
  endtask

  // Model parameters, read from the instance once it has loaded its file
  real step_mv;
  real model_offset_mv;
  real noise_mv;
  real worst_margin_sigma = 1e9;

  // Ideal search result: the highest code whose trip, with search high, lies below the offset
  function automatic int ideal_code(input real die_mv);
    real position;
    int  code;
    position = 32.0 + (model_offset_mv + die_mv) / step_mv;
    code = $rtoi($ceil(position)) - 1;
    return code < 0 ? 0 : (code > 63 ? 63 : code);
  endfunction

  // Noise margin of the two decisions next to the result, in sigma
  function automatic real margin_sigma(input real die_mv);
    real position;
    real margin;
    int  code;
    position = 32.0 + (model_offset_mv + die_mv) / step_mv;
    code = ideal_code(die_mv);
    margin = 1e9;
    if (code >= 1 && position - code < margin) margin = position - code;
    if (code <= 62 && code + 1 - position < margin) margin = code + 1 - position;
    return margin * step_mv / noise_mv;
  endfunction

  // Die offset at the centre of a code, where the residual is zero
  function automatic real centre_of(input int code);
    return step_mv * (code - 31.5) - model_offset_mv;
  endfunction

  function automatic int saturated(input int code);
    return code > 63 ? 63 : code;
  endfunction

  // Edge records
  realtime search_fell = 0;
  realtime ready_rose = 0;

  always @(negedge dut.search) search_fell = $realtime;
  always @(posedge ready) ready_rose = $realtime;

  // Power down with a new die offset and threshold
  task automatic power_down(input real die_mv, input logic [1:0] setting);
    pd = 1'b1;
    dut.extra_offset_mv = die_mv;
    thr = setting;
    repeat (3) @(negedge clk);
  endtask

  // Release pd 250 ns after a falling edge and run to the first rising edge with ready
  // high. Rising edges with search low before it are data decisions.
  task automatic wake(input string name, output bit finished);
    int         edges;
    int         ready_edge;
    int         data_decisions;
    logic [5:0] data_trim;
    realtime    released;

    #250;
    check(ready === 1'b0 && dut.search === 1'b1 && trim === 6'd32 && dout === 1'b0,
          $sformatf("%s: outputs at reset before release (ready %b, search %b, trim %0d, dout %b)",
                    name, ready, dut.search, trim, dout));
    pd = 1'b0;
    released = $realtime;
    search_fell = 0;
    ready_rose = 0;
    edges = 0;
    ready_edge = -1;
    data_decisions = 0;
    data_trim = 'x;
    while (edges < EDGE_LIMIT && ready_edge < 0) begin
      @(posedge clk);
      if (ready === 1'b1) ready_edge = edges;
      else if (dut.search === 1'b0) begin
        data_decisions++;
        data_trim = trim;
      end
      @(negedge clk);
      edges++;
    end
    finished = ready_edge > 0;
    check(finished, $sformatf("%s: ready rises within %0d clocks of release", name, EDGE_LIMIT));
    if (!finished) return;

    check(ready_edge == READY_EDGE,
          $sformatf("%s: ready at falling edge %0d after release, expected %0d",
                    name, ready_edge, READY_EDGE));
    check(search_fell > released && ready_rose - search_fell > CLOCK_NS - 0.001 &&
          ready_rose - search_fell < CLOCK_NS + 0.001,
          $sformatf("%s: ready rises one clock after search falls (%0.1f ns)",
                    name, ready_rose - search_fell));
    check(data_decisions == 1 && data_trim === trim,
          $sformatf("%s: first rising edge with ready high follows exactly one data decision at the final code (%0d seen)",
                    name, data_decisions));
  endtask

  // Ready and trim held after the search
  task automatic hold(input string name);
    logic [5:0] held;
    bit         steady;
    held = trim;
    steady = 1'b1;
    repeat (HOLD_CLOCKS) begin
      @(posedge clk);
      if (ready !== 1'b1 || dut.search !== 1'b0 || trim !== held) steady = 1'b0;
    end
    check(steady, $sformatf("%s: ready, search and trim held for %0d clocks", name, HOLD_CLOCKS));
  endtask

  // Codes a search may end on: the ideal one and, with noise on, a neighbour whose
  // boundary lies within 3 sigma of the offset
  function automatic bit allowed(input real die_mv, input logic [1:0] setting,
                                 input logic [5:0] result);
    real position;
    int  code;
    position = 32.0 + (model_offset_mv + die_mv) / step_mv;
    code = ideal_code(die_mv);
    if (result === saturated(code + setting)) return 1'b1;
    if (dut.noise_mv == 0.0) return 1'b0;
    if (code >= 1 && (position - code) * step_mv < 3.0 * noise_mv &&
        result === saturated(code - 1 + setting)) return 1'b1;
    if (code <= 62 && (code + 1 - position) * step_mv < 3.0 * noise_mv &&
        result === saturated(code + 1 + setting)) return 1'b1;
    return 1'b0;
  endfunction

  // One calibration and its checks. The caller's expected code is also compared with the
  // one computed from the model's step and offset.
  task automatic calibrate(input string name, input real die_mv, input logic [1:0] setting,
                           input int expected, input bit interior);
    bit    finished;
    real   residual;
    real   limit_mv;
    string label;
    string noise;
    noise = dut.noise_mv == 0.0 ? "" : " with noise";
    label = $sformatf("%s %0.3f mV thr %0d%s", name, die_mv, setting, noise);
    check(expected == saturated(ideal_code(die_mv) + setting),
          $sformatf("%s: expected code %0d is the model's ideal %0d plus thr", label, expected,
                    ideal_code(die_mv)));
    power_down(die_mv, setting);
    wake(label, finished);
    if (!finished) return;
    $display("%s: trim %0d, expected %0d", label, trim, expected);
    check(allowed(die_mv, setting, trim),
          $sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    if (interior) begin
      if (margin_sigma(die_mv) < worst_margin_sigma) worst_margin_sigma = margin_sigma(die_mv);
      residual = model_offset_mv + die_mv - dut.trip_mv;
      limit_mv = step_mv / 2.0 + 3.0 * dut.noise_mv + EPSILON_MV;
      check(residual <= limit_mv && residual >= -limit_mv,
            $sformatf("%s: residual %0.4f mV within %0.4f mV", label, residual, limit_mv));
    end
    hold(label);
  endtask

  // Every case, once without noise and once with it
  task automatic run_cases();
    int  code;
    int  first;
    real die_mv;
    bit  reset_ok;
    bit  exact;

    // Whole range at code centres, -16 to +16 mV in 1 mV steps
    for (int target = -16; target <= 16; target++) begin
      code = ideal_code(target);
      if (target == -16 || target == 16) calibrate("end", target, 2'd0, code, 1'b0);
      else calibrate("sweep", centre_of(code), 2'd0, code, 1'b1);
    end

    // Beyond the range the search holds at its ends
    calibrate("below range", -17.0, 2'd0, 0, 1'b0);
    calibrate("above range", 17.0, 2'd0, 63, 1'b0);

    // Threshold added to the code, saturating at 63
    calibrate("threshold", 15.0, 2'd3, 63, 1'b0);
    calibrate("threshold", 17.0, 2'd3, 63, 1'b0);
    calibrate("threshold", -17.0, 2'd3, 3, 1'b0);
    calibrate("threshold", centre_of(40), 2'd1, 41, 1'b0);
    calibrate("threshold", centre_of(29), 2'd2, 31, 1'b0);
    calibrate("threshold", centre_of(60), 2'd3, 63, 1'b0);
    calibrate("threshold", centre_of(61), 2'd3, 63, 1'b0);
    calibrate("threshold", centre_of(62), 2'd2, 63, 1'b0);

    // pd in the middle of the search: reset at once, held, then a correct new search
    power_down(centre_of(45), 2'd0);
    #250 pd = 1'b0;
    repeat (2 + 20 + 3) @(negedge clk);
    #300;
    check(trim === 6'd44 && dut.search === 1'b1,
          $sformatf("pd mid-search: three trials made before pd (trim %0d, expected 44)", trim));
    pd = 1'b1;
    #0.001;
    check(trim === 6'd32 && dut.search === 1'b1 && ready === 1'b0 && dout === 1'b0,
          $sformatf("pd mid-search: outputs at reset at once (trim %0d, search %b, ready %b, dout %b)",
                    trim, dut.search, ready, dout));
    reset_ok = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #(CLOCK_NS / 4.0);
      if (trim !== 6'd32 || dut.search !== 1'b1 || ready !== 1'b0 || dout !== 1'b0) reset_ok = 1'b0;
    end
    check(reset_ok, "pd mid-search: outputs held at reset while pd is high");
    @(negedge clk);
    calibrate("after abort", centre_of(18), 2'd0, 18, 1'b1);

    // Three wake-ups in a row on one die. With noise on, the codes need only agree when
    // the offset lies 3 sigma from both boundaries of its code.
    die_mv = centre_of(37);
    exact = margin_sigma(die_mv) >= 3.0 || dut.noise_mv == 0.0;
    calibrate("wake-up 1", die_mv, 2'd0, 37, 1'b1);
    first = trim;
    calibrate("wake-up 2", die_mv, 2'd0, 37, 1'b1);
    if (exact) check(trim === first[5:0], "wake-up 2 gives the code of wake-up 1");
    calibrate("wake-up 3", die_mv, 2'd0, 37, 1'b1);
    if (exact) check(trim === first[5:0], "wake-up 3 gives the code of wake-up 1");
  endtask

  initial begin
    pd = 1'b1;
    #1;
    step_mv = dut.step_mv;
    model_offset_mv = dut.offset_mv;
    noise_mv = dut.noise_mv;
    if (!(step_mv > 0.0) || !(noise_mv >= 0.0))
      $fatal(1, "logic model bench: model step %f mV, noise %f mV", step_mv, noise_mv);
    $display("model step %0.4f mV, offset %0.5f mV, noise %0.4f mV", step_mv, model_offset_mv,
             noise_mv);
    @(negedge clk);

    // The model's noise is about a fifth of a step at typical, so no offset lies 3 sigma
    // from both boundaries of its code. Exact codes are therefore checked with the model's noise
    // set to zero, and the same cases then run with it.
    dut.noise_mv = 0.0;
    run_cases();
    dut.noise_mv = noise_mv;
    run_cases();

    $display("worst noise margin of a calibration %0.2f sigma", worst_margin_sigma);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // The run stops if a wait never ends
  initial begin
    #(20000.0 * CLOCK_NS);
    $fatal(1, "logic model bench: time limit reached");
  end

endmodule
