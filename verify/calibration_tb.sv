// =============================================================================
// calibration_tb.sv  self-checking calibration bench around the stage model
// =============================================================================
`timescale 1ns / 1ps

module calibration_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------
  localparam int  LATENCY      = 12;
  localparam real VR           = 0.5;
  localparam real LSB          = 2.0 * VR / 256.0;
  localparam real DITHER_STEP  = 0.061e-3;
  localparam real TOLERANCE    = 0.05;
  localparam int  CYCLE_LIMIT  = 1024;
  localparam int  TIMEOUT      = 2048;
  localparam int  RAMP_CYCLES  = 512;
  localparam real RAMP_START   = -0.52;
  localparam real RAMP_STOP    = 0.52;

  // Threshold j of the interface, T(j-1) of the stage, differential
  function automatic real threshold_voltage(input int j);
    return (j - 3.5) * 0.125;
  endfunction

  // ---------------------------------------------------------------------------
  // Stage, back end and engine
  // ---------------------------------------------------------------------------
  logic              clk   = 1'b0;
  logic              rst_n = 1'b1;
  logic              start = 1'b0;
  real               vin   = 0.0;
  real               residue;
  logic        [5:0] thermo;
  logic signed [7:0] backend;
  logic              force_en;
  logic        [2:0] force_code;
  logic        [2:0] threshold;
  logic        [3:0] dither;
  logic              busy;
  logic              done;
  logic       [13:0] weight [0:5];
  logic       [15:0] code;
  logic              code_valid;

  always #50 clk = !clk;

  bidfront_model stage (
    .clk        (clk),
    .vin        (vin),
    .slope      (0.0),
    .force_en   (force_en),
    .force_code (force_code),
    .thermo     (thermo),
    .residue    (residue)
  );

  backend_model #(.LATENCY(LATENCY), .VR(VR)) back_end (
    .clk     (clk),
    .residue (residue),
    .code    (backend)
  );

  calibration_engine #(.LATENCY(LATENCY)) engine (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .thermo     (thermo),
    .backend    (backend),
    .force_en   (force_en),
    .force_code (force_code),
    .threshold  (threshold),
    .dither     (dither),
    .busy       (busy),
    .done       (done),
    .weight0    (weight[0]),
    .weight1    (weight[1]),
    .weight2    (weight[2]),
    .weight3    (weight[3]),
    .weight4    (weight[4]),
    .weight5    (weight[5]),
    .code       (code),
    .code_valid (code_valid)
  );

  // ---------------------------------------------------------------------------
  // Held input
  // ---------------------------------------------------------------------------
  // The engine's outputs change on the CLK rise, so the input is settled well
  // before the stage samples it on the fall.
  logic ramping = 1'b0;
  real  ramp_vin = 0.0;

  always @(threshold, dither, ramping, ramp_vin)
    if (ramping)
      vin = ramp_vin;
    else
      vin = threshold_voltage(threshold) + (dither - 7.5) * DITHER_STEP;

  // ---------------------------------------------------------------------------
  // True steps from a noise-free reference stage
  // ---------------------------------------------------------------------------
  logic       reference_clk = 1'b1;
  real        reference_vin = 0.0;
  logic [2:0] reference_code = 3'd0;
  real        reference_residue;
  real        true_step [0:5];

  bidfront_model reference (
    .clk        (reference_clk),
    .vin        (reference_vin),
    .slope      (0.0),
    .force_en   (1'b1),
    .force_code (reference_code),
    .thermo     (),
    .residue    (reference_residue)
  );

  // One forced sample of the reference stage, well before the first CLK rise
  task automatic reference_sample(input int forced, input real input_voltage, output real result);
    reference_code = forced;
    reference_vin  = input_voltage;
    #1 reference_clk = 1'b0;
    #1 result = reference_residue;
    reference_clk = 1'b1;
  endtask

  initial begin
    real below, above;
    #1;
    for (int j = 1; j <= 6; j++) begin
      reference_sample(j - 1, threshold_voltage(j), below);
      reference_sample(j,     threshold_voltage(j), above);
      true_step[j - 1] = (below - above) / LSB;
    end
  end

  // ---------------------------------------------------------------------------
  // Correction check
  // ---------------------------------------------------------------------------
  // Every code is recomputed from the stage's own thermometer code and the
  // back-end code of the same sample, which arrives LATENCY rises after the
  // thermometer code is first seen.
  int   rises = 0;
  int   ones_history [0:LATENCY];
  int   expected = -1;
  int   conversions = 0;
  int   correction_errors = 0;
  int   worst_deviation = 0;

  function automatic int corrected(input int ones, input int back_end_code);
    int total;
    total = (back_end_code + 128) * 64;
    for (int i = 0; i < ones; i++) total = total + weight[i];
    if (total > 65535) total = 65535;
    if (total < 0)     total = 0;
    return total;
  endfunction

  always @(posedge clk) begin
    int ones;

    // code registered at the previous rise
    if (ramping && code_valid && expected >= 0) begin
      conversions = conversions + 1;
      if ($isunknown(code) || code != expected)
        correction_errors = correction_errors + 1;
    end

    // thermometer code of the sample taken at the last fall
    ones = 0;
    for (int k = 0; k < 6; k++) ones = ones + thermo[k];
    for (int k = LATENCY; k > 0; k--) ones_history[k] = ones_history[k - 1];
    ones_history[0] = ones;
    rises = rises + 1;

    if (rises > LATENCY)
      expected = corrected(ones_history[LATENCY], backend);
  end

  // ---------------------------------------------------------------------------
  // Calibration run
  // ---------------------------------------------------------------------------
  int failures = 0;
  int cycles   = 0;

  initial begin
    real measured, error;
    int  ideal;

    // reset, then start for one cycle
    #20 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #20 start = 1'b1;
    @(posedge clk);
    #20 start = 1'b0;

    // cycles from the rise that takes start to the rise that sets done
    #1;
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles = cycles + 1;
      #1;
    end

    if (done !== 1'b1) begin
      $display("calibration_tb: no done after %0d cycles", TIMEOUT);
      failures = failures + 1;
    end else if (cycles > CYCLE_LIMIT) begin
      $display("calibration_tb: done after %0d cycles, over %0d", cycles, CYCLE_LIMIT);
      failures = failures + 1;
    end

    // weights against the true steps
    $display("weight  measured (LSB)  true step (LSB)  error (LSB)");
    for (int i = 0; i < 6; i++) begin
      if ($isunknown(weight[i])) begin
        $display("%4d    unknown", i);
        failures = failures + 1;
      end else begin
        measured = weight[i] / 64.0;
        error    = measured - true_step[i];
        $display("%4d    %14.4f  %15.4f  %11.4f", i, measured, true_step[i], error);
        if (error > TOLERANCE || error < -TOLERANCE)
          failures = failures + 1;
      end
    end

    // ramp over full scale with the flash free
    ramping = 1'b1;
    for (int n = 0; n < RAMP_CYCLES + LATENCY; n++) begin
      ramp_vin = RAMP_START + (RAMP_STOP - RAMP_START) * n / (RAMP_CYCLES - 1);
      if (ramp_vin > RAMP_STOP) ramp_vin = RAMP_STOP;
      @(posedge clk);
      #1;

      // code of ramp sample n - LATENCY against the ideal stage
      if (n >= LATENCY) begin
        ideal = $rtoi($floor(512.0 + 1024.0 * (RAMP_START + (RAMP_STOP - RAMP_START)
                      * (n - LATENCY) / (RAMP_CYCLES - 1)) + 0.5));
        if (ideal > 1023) ideal = 1023;
        if (ideal < 0)    ideal = 0;
        if (!$isunknown(code) && ((code >> 6) - ideal > worst_deviation || ideal - (code >> 6) > worst_deviation))
          worst_deviation = ((code >> 6) > ideal) ? (code >> 6) - ideal : ideal - (code >> 6);
      end
    end

    if (conversions < RAMP_CYCLES) begin
      $display("calibration_tb: %0d corrected codes checked, %0d expected", conversions, RAMP_CYCLES);
      failures = failures + 1;
    end
    failures = failures + correction_errors;
    $display("corrected codes %0d, wrong %0d, widest distance from the ideal stage %0d codes",
             conversions, correction_errors, worst_deviation);

    $display("failures = %0d", failures);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
