// Self-checking bench of trim_search around a behavioural comparator model

`timescale 1ns / 1ps

module trim_search_tb;

  localparam real STEP_MV     = 0.5;
  localparam real EPSILON_MV  = 1e-6;
  localparam real RAMP_MV     = 0.01;
  localparam real PERIOD      = 1000.0;
  localparam int  READY_EDGE  = 2 + 20 + 6 + 1;
  localparam int  WAKE_LIMIT  = 50;
  localparam int  EDGE_LIMIT  = 200;

  logic       clk = 1'b0;
  logic       pd;
  logic       dout = 1'b0;
  logic [1:0] thr = 2'd0;
  logic [5:0] trim;
  logic       search;
  logic       ready;

  trim_search dut (
    .clk    (clk),
    .pd     (pd),
    .dout   (dout),
    .thr    (thr),
    .trim   (trim),
    .search (search),
    .ready  (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Comparator model
  // The offset is in series with the input. A higher trim raises the trip point by one
  // step a code, and search lowers it by half a step.
  real offset_mv = 0.0;
  real input_mv  = 0.0;

  function automatic real trip_mv(input logic [5:0] code, input logic searching);
    return (code - 31.5) * STEP_MV - (searching ? STEP_MV / 2 : 0.0) - offset_mv;
  endfunction

  logic [5:0] decided_trim;
  logic       decided_search;
  real        decided_input_mv;

  always @(posedge clk) begin
    dout             <= input_mv > trip_mv(trim, search);
    decided_trim     <= trim;
    decided_search   <= search;
    decided_input_mv <= input_mv;
  end

  // Check counting
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs, sampled every 5 ns from the first picosecond
  logic [7:0] outputs;
  logic [7:0] unknown_seen = '0;
  bit         reset_wrong = 1'b0;

  assign outputs = {ready, search, trim};

  initial begin
    #0.001;
    forever begin
      for (int i = 0; i < 8; i++)
        if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
      if (pd === 1'b1 && outputs !== {1'b0, 1'b1, 6'd32}) reset_wrong = 1'b1;
      #5;
    end
  end

  // Expected result of a search, from the model alone
  function automatic int expected_code(input int thr_value);
    int code;
    code = 0;
    for (int c = 0; c < 64; c++)
      if (0.0 > trip_mv(c[5:0], 1'b1)) code = c;
    code = code + thr_value;
    return code > 63 ? 63 : code;
  endfunction

  // Release pd 250 ns after a falling edge and run to ready, counting falling edges from
  // the release. With abort_edge > 0, pd is asserted again 100 ns after the rising edge
  // that follows falling edge abort_edge, which may lie before or after ready.
  task automatic wake(input int abort_edge, output int ready_edge, output int search_edge,
                      output real wake_clocks, output bit data_seen_ok);
    int  edges;
    real release_time;
    ready_edge   = -1;
    search_edge  = -1;
    wake_clocks  = -1.0;
    data_seen_ok = 1'b0;

    @(negedge clk);
    #250 pd = 1'b0;
    release_time = $realtime;
    edges = 0;
    while (edges < EDGE_LIMIT && (ready_edge < 0 || edges <= abort_edge)) begin
      @(posedge clk);
      #1;
      if (abort_edge > 0 && edges == abort_edge) begin
        #99 pd = 1'b1;
        #0.001;
        check(trim === 6'd32 && search === 1'b1 && ready === 1'b0,
              $sformatf("outputs reset at once when pd is asserted after falling edge %0d",
                        abort_edge));
        return;
      end
      @(negedge clk);
      edges++;
      #1;
      if (search === 1'b0 && search_edge < 0) search_edge = edges;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
    end

    // The first rising edge with ready high samples the decision held on dout, so read
    // the model's record of it before this edge's own decision replaces it.
    if (ready_edge > 0) begin
      @(posedge clk);
      wake_clocks  = ($realtime - release_time) / PERIOD;
      data_seen_ok = ready === 1'b1 && decided_search === 1'b0 && decided_trim === trim;
    end
  endtask

  // Slow ramp after ready, from zero up to one step above the threshold
  task automatic ramp(input int thr_value, output real crossing_mv, output bit clean);
    logic [5:0] held_trim;
    bit         crossed;
    held_trim   = trim;
    crossed     = 1'b0;
    clean       = 1'b1;
    crossing_mv = -1.0;
    input_mv    = 0.0;
    @(negedge clk);
    while (input_mv <= thr_value * STEP_MV + STEP_MV) begin
      @(posedge clk);
      #1;
      if (dout === 1'b1 && !crossed) begin
        crossed     = 1'b1;
        crossing_mv = decided_input_mv;
      end
      if (crossed && dout !== 1'b1) clean = 1'b0;
      if (ready !== 1'b1 || trim !== held_trim) clean = 1'b0;
      @(negedge clk);
      input_mv = input_mv + RAMP_MV;
    end
    input_mv = 0.0;
  endtask

  // Cases
  string cases_file;
  int    file = 0;
  int    fields, line_number, cases_run;
  string line, kind, word;
  real   case_offset;
  int    case_thr, case_value;

  initial begin
    int  ready_edge, search_edge, code;
    bit  data_seen_ok, clean;
    real residual, crossing, wake_clocks;

    pd = 1'bx;
    #0 pd = 1'b1;

    if (!$value$plusargs("cases=%s", cases_file)) begin
      $display("FAIL no case file given (+cases=FILE)");
      failed++;
    end else begin
      file = $fopen(cases_file, "r");
      if (file == 0) begin
        $display("FAIL case file %s cannot be read", cases_file);
        failed++;
      end
    end

    // Reset from time zero
    repeat (3) @(negedge clk);
    check(unknown_seen == '0 && !reset_wrong, "outputs known and at reset values from time zero");

    line_number = 0;
    cases_run   = 0;
    while (file != 0 && $fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%s", word) != 1 || word[0] == "#") continue;
      fields = $sscanf(line, "%s %f %d %d %s", kind, case_offset, case_thr, case_value, word);
      if (fields != 4 || case_thr < 0 || case_thr > 3 ||
          !(kind == "residual" || kind == "ramp" || kind == "code" || kind == "reset")) begin
        $display("FAIL %s line %0d garbled: %s", cases_file, line_number, line);
        failed++;
        continue;
      end
      cases_run++;

      pd        = 1'b1;
      offset_mv = case_offset;
      thr       = case_thr[1:0];
      input_mv  = 0.0;
      repeat (3) @(negedge clk);

      if (kind == "reset") begin
        wake(case_value, ready_edge, search_edge, wake_clocks, data_seen_ok);
        repeat (2) @(negedge clk);
      end
      wake(0, ready_edge, search_edge, wake_clocks, data_seen_ok);

      code = expected_code(case_thr);
      $display("%s %0.2f mV thr %0d: trim %0d (expected %0d), ready at falling edge %0d, wake %0.2f clocks",
               kind, case_offset, case_thr, trim, code, ready_edge, wake_clocks);

      check(ready_edge == READY_EDGE, $sformatf("ready at falling edge %0d, expected %0d",
                                                ready_edge, READY_EDGE));
      check(wake_clocks > 0.0 && wake_clocks < WAKE_LIMIT, "wake-up under 50 clocks");
      check(search_edge > 0 && search_edge == ready_edge - 1,
            "ready rises on the falling edge after search drops");
      check(data_seen_ok, "first rising edge with ready high sees a data decision");
      check(trim === code[5:0], "trim as the search rules predict");

      residual = trip_mv(trim, search) - case_thr * STEP_MV;
      if (kind == "residual") begin
        check(residual <= STEP_MV / 2 + EPSILON_MV && residual >= -STEP_MV / 2 - EPSILON_MV,
              $sformatf("residual %0.3f mV within half a step", residual));
      end else if (kind == "ramp") begin
        ramp(case_thr, crossing, clean);
        $display("ramp crosses at %0.3f mV", crossing);
        check(crossing >= case_thr * STEP_MV - STEP_MV / 2 - EPSILON_MV &&
              crossing <= case_thr * STEP_MV + STEP_MV / 2 + EPSILON_MV,
              $sformatf("ramp crossing %0.3f mV within half a step of the threshold", crossing));
        check(clean, "ramp decisions monotonic, trim and ready held");
      end else if (kind == "code") begin
        check(trim === case_value[5:0], $sformatf("trim %0d, expected %0d", trim, case_value));
      end
    end
    if (file != 0) begin
      $fclose(file);
      check(cases_run > 0, "case file holds cases");
    end

    finish();
  end

  task automatic finish();
    int unknown_outputs;
    unknown_outputs = $countones(unknown_seen);
    check(unknown_outputs == 0 && !reset_wrong, "no unknown output, reset values whenever pd is high");
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  endtask

endmodule
