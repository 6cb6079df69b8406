// =============================================================================
// reset_tb.sv  unknown outputs of the calibration engine around reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------
  localparam int LATENCY      = 12;
  localparam int RESET_RISES  = 3;
  localparam int AFTER_RISES  = 4;
  localparam int TIMEOUT      = 2048;
  localparam int OUTPUT_BITS  = 114;

  // ---------------------------------------------------------------------------
  // Engine with known inputs
  // ---------------------------------------------------------------------------
  logic              clk     = 1'b0;
  logic              rst_n   = 1'b1;
  logic              start   = 1'b0;
  logic        [5:0] thermo  = 6'b000111;
  logic signed [7:0] backend = 8'sd5;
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
  // Unknown bits, each counted once
  // ---------------------------------------------------------------------------
  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] unknown = '0;
  int                       checks  = 0;

  assign outputs = {force_en, force_code, threshold, dither, busy, done,
                    weight[0], weight[1], weight[2], weight[3], weight[4], weight[5],
                    code, code_valid};

  task automatic check_outputs(input string moment);
    int found;
    found  = 0;
    checks = checks + 1;
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
        unknown[b] = 1'b1;
        found      = found + 1;
      end
    if (found > 0)
      $display("reset_tb: %0d unknown output bits %s", found, moment);
  endtask

  // ---------------------------------------------------------------------------
  // Reset, release and one calibration
  // ---------------------------------------------------------------------------
  initial begin
    int count, rises;

    // Reset is asserted before the first rise, because a rise with the
    // registers unknown would give some of them known values by the
    // optimism of the simulator's if and case.
    #20 rst_n = 1'b0;
    #1 check_outputs("as reset is asserted");
    for (int n = 1; n <= RESET_RISES; n++) begin
      @(posedge clk);
      #1 check_outputs($sformatf("at rise %0d in reset", n));
    end

    // first rises after the release, start low
    #20 rst_n = 1'b1;
    #1 check_outputs("as reset is released");
    for (int n = 1; n <= AFTER_RISES; n++) begin
      @(posedge clk);
      #1 check_outputs($sformatf("at rise %0d after reset", n));
    end

    // one calibration, to reach registers that only the sequence shows
    #20 start = 1'b1;
    @(posedge clk);
    #20 start = 1'b0;
    rises = 0;
    while (done !== 1'b1 && rises < TIMEOUT) begin
      @(posedge clk);
      #1 check_outputs($sformatf("at rise %0d of the calibration", rises));
      rises = rises + 1;
    end
    if (done !== 1'b1)
      $display("reset_tb: no done within %0d rises", TIMEOUT);
    repeat (LATENCY + 2) begin
      @(posedge clk);
      #1 check_outputs("after done");
    end

    count = 0;
    for (int b = 0; b < OUTPUT_BITS; b++) count = count + unknown[b];
    $display("reset_tb: %0d checks of %0d output bits", checks, OUTPUT_BITS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
