// Calibration trials of trim_search inside the real-number model, one corner a run

`timescale 1ns / 1ps

module calibration_tb;

  localparam real CLOCK_NS     = 1000.0;
  localparam int  EDGE_LIMIT   = 100;
  localparam int  FIRST_CODE   = 2;
  localparam int  LAST_CODE    = 61;
  localparam real TRIP_TOLERANCE_MV = 1e-9;

  real        rf_in = 0.0;
  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] thr = 2'd0;
  logic       dout;
  logic       ready;
  logic [5:0] trim;

  tavwake_slicer_model dut (
    .rf_in(rf_in), .clk(clk), .pd(pd), .thr(thr),
    .dout(dout), .ready(ready), .trim(trim)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  real step_mv;
  real model_offset_mv;
  real noise_mv;

  // Code that a noiseless search ends on: the highest whose trip, with search high,
  // lies below the die's whole offset
  function automatic int ideal_code(input real die_mv);
    int code;
    code = $rtoi($ceil(32.0 + (model_offset_mv + die_mv) / step_mv)) - 1;
    return code < 0 ? 0 : (code > 63 ? 63 : code);
  endfunction

  // Trip point of a code with thr 0 and search low
  function automatic real trip_of(input int code);
    return step_mv * (code - 31.5);
  endfunction

  // Die offsets, from a file or drawn uniformly over the trips of codes 2 to 61
  real dies[$];

  task automatic read_dies(input string path);
    integer fd;
    string  line;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "calibration bench: cannot open die file %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "calibration bench: unreadable line in %s: %s", path, line);
      dies.push_back(value);
    end
    $fclose(fd);
    if (dies.size() == 0) $fatal(1, "calibration bench: no die offsets in %s", path);
  endtask

  task automatic draw_dies(input int count, input integer die_seed);
    real low_mv;
    real span_mv;
    low_mv = step_mv * (FIRST_CODE - 32) - model_offset_mv;
    span_mv = step_mv * (LAST_CODE - FIRST_CODE + 1);
    repeat (count)
      dies.push_back(low_mv + span_mv * $dist_uniform(die_seed, 0, 999999999) / 1.0e9);
  endtask

  // One wake-up: power down on a new die, release 250 ns after a falling edge and wait
  // for ready
  task automatic wake(input real die_mv, output int code);
    int edges;
    pd = 1'b1;
    dut.extra_offset_mv = die_mv;
    repeat (2) @(negedge clk);
    #250 pd = 1'b0;
    edges = 0;
    while (edges < EDGE_LIMIT && ready !== 1'b1) begin
      @(negedge clk);
      edges++;
    end
    if (ready !== 1'b1) $fatal(1, "calibration bench: no ready within %0d clocks", EDGE_LIMIT);
    #(CLOCK_NS / 4.0);
    if (dut.search !== 1'b0 || $isunknown(trim))
      $fatal(1, "calibration bench: search %b, trim %b with ready high", dut.search, trim);
    code = trim;
    if ($abs(dut.trip_mv - trip_of(code)) > TRIP_TOLERANCE_MV)
      $fatal(1, "calibration bench: model trip %f mV, code %0d gives %f mV", dut.trip_mv, code,
             trip_of(code));
  endtask

  initial begin
    string  die_path;
    integer die_seed;
    int     count;
    int     code;
    int     far_codes;
    real    residual;
    real    sum;
    real    square_sum;
    real    mean;
    real    sigma;
    real    worst;
    real    upper;
    real    lower;

    #1;
    step_mv = dut.step_mv;
    model_offset_mv = dut.offset_mv;
    if (!(step_mv > 0.0)) $fatal(1, "calibration bench: model step %f mV", step_mv);
    if (!$value$plusargs("whole_noise_mv=%f", noise_mv) || !(noise_mv >= 0.0))
      $fatal(1, "calibration bench: no valid +whole_noise_mv=X");
    $display("model step %0.5f mV, offset %0.5f mV, noise %0.5f mV, noise used %0.5f mV",
             step_mv, model_offset_mv, dut.noise_mv, noise_mv);
    dut.noise_mv = noise_mv;

    if ($value$plusargs("die_file=%s", die_path)) read_dies(die_path);
    else begin
      if (!$value$plusargs("wakeups=%d", count) || count < 2)
        $fatal(1, "calibration bench: no +wakeups=N of at least 2");
      if (!$value$plusargs("die_seed=%d", die_seed))
        $fatal(1, "calibration bench: no +die_seed=N");
      draw_dies(count, die_seed);
    end
    if (dies.size() < 2) $fatal(1, "calibration bench: %0d wake-ups, at least 2 needed", dies.size());

    // Trials
    sum = 0.0;
    square_sum = 0.0;
    worst = 0.0;
    far_codes = 0;
    foreach (dies[index]) begin
      wake(dies[index], code);
      residual = model_offset_mv + dies[index] - trip_of(code);
      $display("die %0.5f mV: code %0d, noiseless %0d, residual %0.5f mV", dies[index], code,
               ideal_code(dies[index]), residual);
      sum += residual;
      square_sum += residual * residual;
      if ($abs(residual) > $abs(worst)) worst = residual;
      if (code > ideal_code(dies[index]) + 1 || code < ideal_code(dies[index]) - 1) far_codes++;
    end

    // Statistics, sigma with n - 1
    count = dies.size();
    mean = sum / count;
    sigma = (square_sum - count * mean * mean) / (count - 1);
    sigma = sigma > 0.0 ? $sqrt(sigma) : 0.0;
    upper = mean + 3.0 * sigma;
    lower = mean - 3.0 * sigma;

    $display("wakeups = %0d", count);
    $display("residual_mean_mv = %0.4f", mean);
    $display("residual_3sigma_mv = %0.4f", 3.0 * sigma);
    $display("worst_residual_mv = %0.4f", worst);
    $display("cal_3sigma_mv = %0.4f", $abs(upper) >= $abs(lower) ? upper : lower);
    $display("far_codes = %0d", far_codes);
    $finish;
  end

  initial begin
    #(1.0e9);
    $fatal(1, "calibration bench: time limit reached");
  end

endmodule
