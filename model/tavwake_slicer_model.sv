// Real-number model of the tavwake-slicer macro for chip-level simulation in Icarus.
// RF_IN is the peak EMF of the 50 Ohm source ahead of the Q 10 match, in volts. The signal
// path runs as equations (match gain, detector law with its rise and fall, preamplifier
// pole, offset and trim, noise), and the trim_search RTL itself runs wake-up and calibration.
// Every analog parameter comes from a file that the model bench writes at one corner.

`timescale 1ns / 1ps

module tavwake_slicer_model (
  input  real        rf_in,
  input  logic       clk,
  input  logic       pd,
  input  logic [1:0] thr,
  output logic       dout,
  output logic       ready,
  output logic [5:0] trim
);

  // Parameters of one corner
  real temperature_c;    // corner temperature
  real match_gain;       // RF_IN peak over source EMF peak
  real detector_n;       // slope factor of the follower's exponential law
  real detector_gain;    // envelope scale of the law
  real rise_ns;          // envelope time constant with the carrier rising
  real fall_ns;          // small-signal time constant with the carrier falling
  real fall_slew_v_us;   // sink-limited fall of a large envelope
  real preamp_pole_ns;   // preamplifier output time constant
  real offset_mv;        // input-referred offset at trim code 32 with SEARCH high
  real step_mv;          // trim step at the comparator input
  real noise_mv;         // whole input-referred rms noise of one decision
  real wake_ns;          // analog path settled after PD falls
  real decide_ns;        // rising CLK to DOUT
  integer seed;

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
  localparam real STEP_NS = 5.0;

  // Parameter file, each name exactly once
  logic [12:0] seen;

  task automatic load_params(input string path);
    integer fd;
    integer fields;
    string line;
    logic [8*32-1:0] name;
    real value;
    integer slot;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    seen = '0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
      case (name)
        "temperature_c":  begin temperature_c  = value; slot = 0; end
        "match_gain":     begin match_gain     = value; slot = 1; end
        "detector_n":     begin detector_n     = value; slot = 2; end
        "detector_gain":  begin detector_gain  = value; slot = 3; end
        "rise_ns":        begin rise_ns        = value; slot = 4; end
        "fall_ns":        begin fall_ns        = value; slot = 5; end
        "fall_slew_v_us": begin fall_slew_v_us = value; slot = 6; end
        "preamp_pole_ns": begin preamp_pole_ns = value; slot = 7; end
        "offset_mv":      begin offset_mv      = value; slot = 8; end
        "step_mv":        begin step_mv        = value; slot = 9; end
        "noise_mv":       begin noise_mv       = value; slot = 10; end
        "wake_ns":        begin wake_ns        = value; slot = 11; end
        "decide_ns":      begin decide_ns      = value; slot = 12; end
        default: $fatal(1, "model: unknown parameter %0s in %s", name, path);
      endcase
      if (seen[slot]) $fatal(1, "model: %0s given twice in %s", name, path);
      seen[slot] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "model: parameters missing in %s (given: %b)", path, seen);
  endtask

  string params_path;
  real   extra_offset_mv;

  initial begin
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "model: no +model_params=FILE");
    load_params(params_path);
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    // A die's own offset, for calibration studies
    if (!$value$plusargs("model_offset_mv=%f", extra_offset_mv)) extra_offset_mv = 0.0;
  end

  // Detector law: a weak-inversion follower at constant current rises by
  // Vt ln I0(A / (n Vt)) for a gate amplitude A.
  function automatic real ln_bessel_i0(input real x);
    real term;
    real sum;
    integer k;
    if (x < 20.0) begin
      term = 1.0;
      sum = 1.0;
      for (k = 1; k < 60; k++) begin
        term = term * (x / 2.0) * (x / 2.0) / (k * k);
        sum = sum + term;
      end
      return $ln(sum);
    end
    return x - 0.5 * $ln(2.0 * 3.14159265358979 * x) + $ln(1.0 + 1.0 / (8.0 * x));
  endfunction

  function automatic real min_real(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // Peak EMF of the 50 Ohm source for an available power in dBm, for testbenches
  function automatic real emf_of_dbm(input real dbm);
    return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real thermal_voltage();
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15);
  endfunction

  function automatic real envelope_mv(input real emf);
    real amplitude;
    real vt;
    amplitude = match_gain * emf;
    vt = thermal_voltage();
    return 1e3 * detector_gain * vt * ln_bessel_i0(amplitude / (detector_n * vt));
  endfunction

  // Power-down and bias
  realtime released_at;

  initial released_at = 0;

  always @(negedge pd) released_at = $realtime;

  function automatic logic powered();
    return !pd && ($realtime - released_at >= wake_ns);
  endfunction

  // Envelope and preamplifier, stepped at STEP_NS
  real envelope;        // detector difference INP - INN, mV
  real preamp_input;    // envelope less the trip point, mV at the input
  real preamp_state;    // the same through the preamplifier pole
  real target;
  real target_rf;
  real trip_mv;
  logic search;

  initial begin
    envelope = 0.0;
    preamp_state = 0.0;
    target = 0.0;
    target_rf = 0.0;
  end

  always #(STEP_NS) begin
    if (!powered()) begin
      envelope = 0.0;
      preamp_state = 0.0;
    end else begin
      if (rf_in != target_rf) begin
        target = envelope_mv(rf_in);
        target_rf = rf_in;
      end
      if (target >= envelope)
        envelope = envelope + (target - envelope) * (1.0 - $exp(-STEP_NS / rise_ns));
      else
        envelope = envelope - min_real((envelope - target) * (1.0 - $exp(-STEP_NS / fall_ns)),
                                       fall_slew_v_us * STEP_NS);
      // A higher code needs a higher input for a 1; SEARCH high lowers the trip by half a step.
      trip_mv = step_mv * (trim - 31.5 - 0.5 * search);
      preamp_input = envelope + offset_mv + extra_offset_mv - trip_mv;
      preamp_state = preamp_state + (preamp_input - preamp_state) * (1.0 - $exp(-STEP_NS / preamp_pole_ns));
    end
  end

  // Latch: decides on the rising edge, holds DOUT until the next, low in power-down
  real  noise_sample;
  logic decision;

  always @(posedge clk or posedge pd) begin
    if (pd) dout = 1'b0;
    else begin
      noise_sample = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      decision = powered() && (preamp_state + noise_sample > 0.0);
      // A PD edge inside the decision time must still win, as it does in the latch.
      fork
        #(decide_ns) if (!pd) dout = decision;
      join_none
    end
  end

  // Trim search, the RTL as synthesised
  trim_search logic_core (
    .clk(clk),
    .pd(pd),
    .dout(dout),
    .thr(thr),
    .trim(trim),
    .search(search),
    .ready(ready)
  );

endmodule
