// =============================================================================
// bidfront_model.sv  real-number model of the bidfront stage
// =============================================================================
`timescale 1ns / 1ps

module bidfront_model (
  input  logic       clk,
  input  real        vin,
  input  real        slope,
  input  logic       force_en,
  input  logic [2:0] force_code,
  output logic [5:0] thermo,
  output real        residue
);

  // ---------------------------------------------------------------------------
  // Parameters from the block runs
  // ---------------------------------------------------------------------------
  real vr, c1, c2, c3, c4, cp;
  real gain, cubic, tau, window, noise;
  real trip [1:6];
  real delay_mdac [0:2];
  real delay_flash [0:2];
  real offset;

  integer seed;
  integer noise_on;

  // Every name must be present, so a parameter file cut short stops the run
  // instead of leaving a value at zero.
  task automatic load(input string path);
    integer          file, count, found;
    string           line;
    logic [8*16:1]   name;
    real             value;
    found = 0;
    file  = $fopen(path, "r");
    if (file == 0) begin
      $display("bidfront_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      line  = "";
      count = $fgets(line, file);
      if (count > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s %f", name, value) == 2) begin
        found = found + 1;
        case (name)
          "vr":           vr             = value;
          "c1":           c1             = value;
          "c2":           c2             = value;
          "c3":           c3             = value;
          "c4":           c4             = value;
          "cp":           cp             = value;
          "gain":         gain           = value;
          "cubic":        cubic          = value;
          "tau":          tau            = value;
          "window":       window         = value;
          "noise":        noise          = value;
          "trip1":        trip[1]        = value;
          "trip2":        trip[2]        = value;
          "trip3":        trip[3]        = value;
          "trip4":        trip[4]        = value;
          "trip5":        trip[5]        = value;
          "trip6":        trip[6]        = value;
          "delay_mdac0":  delay_mdac[0]  = value;
          "delay_mdac1":  delay_mdac[1]  = value;
          "delay_mdac2":  delay_mdac[2]  = value;
          "delay_flash0": delay_flash[0] = value;
          "delay_flash1": delay_flash[1] = value;
          "delay_flash2": delay_flash[2] = value;
          "offset":       offset         = value;
          default: begin
            $display("bidfront_model: unknown parameter %0s in %s", name, path);
            $fatal(1);
          end
        endcase
      end
    end
    $fclose(file);
    if (found != 24) begin
      $display("bidfront_model: %0d of 24 parameters in %s", found, path);
      $fatal(1);
    end
    if (gain <= 0.0 || tau <= 0.0 || c4 <= 0.0) begin
      $display("bidfront_model: gain, tau and c4 must be positive in %s", path);
      $fatal(1);
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) begin
      $display("bidfront_model: no +params=FILE");
      $fatal(1);
    end
    load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    thermo  = 6'b000111;
    residue = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Amplifier input error and its inverse
  // ---------------------------------------------------------------------------
  // e(v) = v / gain * (1 + cubic v^2) is the OTA's differential input for an
  // output v. The charge balance c4 v + (csum + cp) e(v) = q is solved by
  // Newton's method from the infinite-gain answer.
  function automatic real amplified(input real charge, input real csum);
    real v, f, df;
    v = charge / c4;
    repeat (6) begin
      f  = c4 * v + (csum + cp) * v / gain * (1.0 + cubic * v * v) - charge;
      df = c4 + (csum + cp) / gain * (1.0 + 3.0 * cubic * v * v);
      v  = v - f / df;
    end
    return v;
  endfunction

  // Path delay tau0 + tau1 v + tau2 v^2 at the path's input v
  function automatic real delay(input real tau0, input real tau1, input real tau2, input real v);
    return tau0 + tau1 * v + tau2 * v * v;
  endfunction

  // Standard normal draw from the seeded generator
  function automatic real normal();
    integer draw;
    draw = $dist_normal(seed, 0, 1000000);
    return draw / 1.0e6;
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling instant, flash, DAC and residue
  // ---------------------------------------------------------------------------
  always @(negedge clk) begin
    real        vm, vf, n, csum, charge, settled;
    logic [5:0] flash, code;
    integer     d1, d2, d3, k;

    // two paths with their own input-dependent delay, the MDAC with its offset
    vm = vin - slope * delay(delay_mdac[0], delay_mdac[1], delay_mdac[2], vin) + offset;
    vf = vin - slope * delay(delay_flash[0], delay_flash[1], delay_flash[2], vin);
    n  = (noise_on != 0) ? noise * normal() : 0.0;

    // six comparators
    for (k = 1; k <= 6; k = k + 1)
      flash[k - 1] = (vf > trip[k]);

    // decoder override, taken while phi1 is high
    if (force_en)
      code = (force_code >= 3'd6) ? 6'b111111 : ((6'b1 << force_code) - 6'b1);
    else
      code = flash;

    // capacitor k moves by T(2k-2) + T(2k-1) - 1 reference steps
    d1 = code[0] + code[1] - 1;
    d2 = code[2] + code[3] - 1;
    d3 = code[4] + code[5] - 1;

    // charge of the sampled array against the DAC
    csum   = c1 + c2 + c3 + c4;
    charge = csum * (vm + n) - (c1 * d1 + c2 * d2 + c3 * d3) * vr;

    // finite gain, then single-pole settling from the reset output
    settled = amplified(charge, csum);
    residue <= settled * (1.0 - $exp(-window / tau));
    thermo  <= code;
  end

endmodule
