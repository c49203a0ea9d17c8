// JOLCIF real-number model
`timescale 1ns/1ps

module jolcif_model (input logic clk, input logic reset, output logic dout);

  localparam real PI = 3.14159265358979;
  localparam real FULL_SCALE_V = 0.9;

  // loop coefficients
  localparam real A1 = 0.3;
  localparam real A2 = 2.0 / 3.0;
  localparam real C1 = 2.5;
  localparam real C2 = 1.25;

  // blocks, near-ideal design values
  real ota1_gain_db = 120.0;
  real ota1_ugf_hz = 100.0e6;
  real ota1_slew_v_per_us = 1000.0;
  real ota1_swing_fs = 1.0;
  real ota2_gain_db = 120.0;
  real ota2_ugf_hz = 100.0e6;
  real ota2_slew_v_per_us = 1000.0;
  real ota2_swing_fs = 1.0;
  real phase2_ns = 235.0;
  real supply_rejection_db = 200.0;
  real supply_dac_fs_per_v = 0.0;
  real offset_fs = 0.0;
  real noise_fs_rms = 0.0;
  real seed = 1.0;

  // stimulus, -3 dBFS on bin 19 of 8192
  real input_amplitude_fs = 0.707946;
  real input_freq_hz = 19.0 * 2.0e6 / 8192.0;
  real input_phase_rad = 0.0;
  real input_dc_fs = 0.0;
  real supply_amplitude_v = 0.0;
  real supply_freq_hz = 1000.0;

  // state in units of FS
  real i1, i2, u_held, x_held, dac_held, y;
  integer v_held;
  logic decided;
  integer noise_seed;
  realtime first_decision;

  // read overrides from +params=FILE
  initial begin
    string path;
    integer fd, count;
    reg [8*64-1:0] line;
    reg [8*48-1:0] name;
    real value;

    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "jolcif_model: cannot open %0s", path);
      while (!$feof(fd)) begin
        line = 0;
        if ($fgets(line, fd) == 0) break;
        name = 0;
        count = $sscanf(line, "%s %f", name, value);
        if (count <= 0 || name[7:0] == 0 || name == "#") continue;
        if (count != 2) $fatal(1, "jolcif_model: unreadable line in %0s: %0s", path, line);
        case (name)
          "ota1_gain_db":        ota1_gain_db = value;
          "ota1_ugf_hz":         ota1_ugf_hz = value;
          "ota1_slew_v_per_us":  ota1_slew_v_per_us = value;
          "ota1_swing_fs":       ota1_swing_fs = value;
          "ota2_gain_db":        ota2_gain_db = value;
          "ota2_ugf_hz":         ota2_ugf_hz = value;
          "ota2_slew_v_per_us":  ota2_slew_v_per_us = value;
          "ota2_swing_fs":       ota2_swing_fs = value;
          "phase2_ns":           phase2_ns = value;
          "supply_rejection_db": supply_rejection_db = value;
          "supply_dac_fs_per_v": supply_dac_fs_per_v = value;
          "offset_fs":           offset_fs = value;
          "noise_fs_rms":        noise_fs_rms = value;
          "seed":                seed = value;
          "input_amplitude_fs":  input_amplitude_fs = value;
          "input_freq_hz":       input_freq_hz = value;
          "input_phase_rad":     input_phase_rad = value;
          "input_dc_fs":         input_dc_fs = value;
          "supply_amplitude_v":  supply_amplitude_v = value;
          "supply_freq_hz":      supply_freq_hz = value;
          default: $fatal(1, "jolcif_model: unknown parameter %0s in %0s", name, path);
        endcase
        $display("jolcif_model: %0s = %g", name, value);
      end
      $fclose(fd);
    end
    noise_seed = $rtoi(seed);
  end

  // uniform in (0, 1] from the seeded generator
  function automatic real uniform();
    integer r;
    r = $random(noise_seed);
    return ($itor(r & 32'h7fffffff) + 1.0) / 2147483648.0;
  endfunction

  // standard normal by Box-Muller
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // settled part of a step after one phase, bandwidth and slew limited
  function automatic real settle(real step, real ugf_hz, real slew_v_per_us, real time_ns);
    real tau, slew, t0, magnitude, direction;
    tau = 1.0e9 / (2.0 * PI * ugf_hz);
    slew = slew_v_per_us * 1.0e-3 / FULL_SCALE_V;
    magnitude = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    if (magnitude == 0.0) return 0.0;
    if (magnitude / tau <= slew) return step * (1.0 - $exp(-time_ns / tau));
    t0 = magnitude / slew - tau;
    if (t0 >= time_ns) return direction * slew * time_ns;
    return direction * (magnitude - slew * tau * $exp(-(time_ns - t0) / tau));
  endfunction

  // step of a finite-gain integrator
  function automatic real integrate(real state, real drive, real coefficient, real gain_db,
                                    real ugf_hz, real slew_v_per_us, real swing_fs);
    real gain, pole, scale, target, next;
    gain = 10.0 ** (gain_db / 20.0);
    pole = (1.0 + 1.0 / gain) / (1.0 + (1.0 + coefficient) / gain);
    scale = 1.0 / (1.0 + (1.0 + coefficient) / gain);
    target = pole * state + scale * coefficient * drive;
    next = state + settle(target - state, ugf_hz, slew_v_per_us, phase2_ns);
    if (next > swing_fs) next = swing_fs;
    if (next < -swing_fs) next = -swing_fs;
    return next;
  endfunction

  // input and its supply share at time t in seconds
  function automatic real input_at(real t);
    return input_dc_fs + input_amplitude_fs * $sin(2.0 * PI * input_freq_hz * t + input_phase_rad);
  endfunction

  function automatic real supply_v_at(real t);
    return supply_amplitude_v * $sin(2.0 * PI * supply_freq_hz * t);
  endfunction

  function automatic real supply_at(real t);
    return supply_v_at(t) * 10.0 ** (-supply_rejection_db / 20.0) / FULL_SCALE_V;
  endfunction

  // decide at the end of phase 1
  always @(negedge clk) begin
    real t;
    if (reset) begin
      i1 = 0.0;
      i2 = 0.0;
      decided = 1'b0;
      dout <= 1'b0;
    end else begin
      // time the stimulus from the first decision, so the sine starts at zero phase
      if (!decided) first_decision = $realtime;
      t = ($realtime - first_decision) * 1.0e-9;
      u_held = input_at(t);
      x_held = u_held + supply_at(t) + offset_fs + noise_fs_rms * gaussian();
      y = u_held + C1 * i1 + C2 * i2;
      v_held = (y >= 0.0) ? 1 : -1;
      // the supply moves the DAC level with it
      dac_held = v_held * (1.0 + supply_dac_fs_per_v * supply_v_at(t));
      decided = 1'b1;
      dout <= (v_held > 0);
    end
  end

  // integrate in phase 2, both from the states of phase 1
  always @(posedge clk) begin
    real i1_next;
    if (reset) begin
      i1 = 0.0;
      i2 = 0.0;
      decided = 1'b0;
    end else if (decided) begin
      i1_next = integrate(i1, x_held - dac_held, A1, ota1_gain_db, ota1_ugf_hz,
                          ota1_slew_v_per_us, ota1_swing_fs);
      i2 = integrate(i2, i1, A2, ota2_gain_db, ota2_ugf_hz, ota2_slew_v_per_us, ota2_swing_fs);
      i1 = i1_next;
    end
  end

  initial begin
    i1 = 0.0;
    i2 = 0.0;
    decided = 1'b0;
    dout = 1'b0;
  end

endmodule
