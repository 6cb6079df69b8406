// =============================================================================
// model_sine_tb.sv  calibrated stage model converting the -1 dBFS sine
// =============================================================================
`timescale 1ns / 1ps

module model_sine_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------
  localparam int  LATENCY     = 12;
  localparam real VR          = 0.5;
  localparam real DITHER_STEP = 0.061e-3;
  localparam int  TIMEOUT     = 2048;
  localparam int  POINTS      = 4096;
  localparam int  TONE        = 2007;
  localparam real RATE        = 10.0e6;
  localparam real PI          = 3.141592653589793;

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
  real               slope = 0.0;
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

  // Tone amplitude, -1 dBFS of 0.5 V unless +amplitude_dbfs says otherwise
  real amplitude_dbfs = -1.0;
  real amplitude;
  initial begin
    if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -1.0;
    amplitude = 0.5 * 10.0 ** (amplitude_dbfs / 20.0);
  end

  bidfront_model stage (
    .clk        (clk),
    .vin        (vin),
    .slope      (slope),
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
  // Input for the sample of each cycle
  // ---------------------------------------------------------------------------
  // The engine's outputs change on the CLK rise, so the input is set 1 ns
  // after it and holds until the stage samples it on the fall.
  logic converting = 1'b0;
  int   cycle      = 0;
  int   first      = 0;

  always @(posedge clk) begin
    real phase;
    cycle = cycle + 1;
    #1;
    if (converting) begin
      phase = 2.0 * PI * TONE * (cycle - first) / POINTS;
      vin   = amplitude * $sin(phase);
      slope = amplitude * 2.0 * PI * RATE * TONE / POINTS * $cos(phase);
    end else begin
      vin   = threshold_voltage(threshold) + (dither - 7.5) * DITHER_STEP;
      slope = 0.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Back-end code and thermometer count of the sample being corrected
  // ---------------------------------------------------------------------------
  // At the rise that registers the corrected code of sample m, the back end
  // still presents the code of sample m, and the count of ones taken LATENCY
  // rises earlier is the one of sample m.
  int ones_history [0:LATENCY];
  int backend_taken = 0;
  int ones_taken    = 0;

  always @(posedge clk) begin
    int ones;
    ones = 0;
    for (int k = 0; k < 6; k++) ones = ones + thermo[k];
    for (int k = LATENCY; k > 0; k--) ones_history[k] = ones_history[k - 1];
    ones_history[0] = ones;
    backend_taken   = backend;
    ones_taken      = ones_history[LATENCY];
  end

  // ---------------------------------------------------------------------------
  // Calibration, then the sine record
  // ---------------------------------------------------------------------------
  // The code of the sample of cycle m is registered by the engine at the
  // rise of cycle m + LATENCY + 1, so it is read at the fall of that cycle.
  int    failures = 0;
  int    cycles   = 0;
  int    written  = 0;
  int    record;
  string record_name;

  initial begin
    #20 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #20 start = 1'b1;
    @(posedge clk);
    #20 start = 1'b0;

    // calibration
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles = cycles + 1;
      #2;
    end
    if (done !== 1'b1) begin
      $display("model_sine_tb: no done after %0d cycles", TIMEOUT);
      $fatal(1);
    end
    $display("calibration_cycles = %0d", cycles);
    for (int i = 0; i < 6; i++)
      $display("weight%0d = %0d", i, weight[i]);

    // sine from the next cycle on
    @(negedge clk);
    first      = cycle + 1;
    converting = 1'b1;

    if (!$value$plusargs("record=%s", record_name)) record_name = "codes.txt";
    record = $fopen(record_name, "w");
    if (record == 0) begin
      $display("model_sine_tb: cannot write %0s", record_name);
      $fatal(1);
    end
    while (written < POINTS) begin
      @(negedge clk);
      if (cycle >= first + LATENCY + 1) begin
        if (code_valid !== 1'b1 || $isunknown(code))
          failures = failures + 1;
        $fdisplay(record, "%0d %0d %0d", code, backend_taken, ones_taken);
        written = written + 1;
      end
    end
    $fclose(record);

    $display("record_points = %0d", written);
    $display("invalid_codes = %0d", failures);
    $finish;
  end

endmodule
