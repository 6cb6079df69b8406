// =============================================================================
// backend_model.sv  ideal 8-bit back end with pipeline latency
// =============================================================================
`timescale 1ns / 1ps

module backend_model #(
  parameter integer LATENCY = 12,
  parameter real    VR      = 0.5
) (
  input  logic              clk,
  input  real               residue,
  output logic signed [7:0] code
);

  logic signed [7:0] pipe [0:LATENCY - 1];
  integer            k;

  // Full scale +-VR in 256 steps, truncated, clipped
  function automatic logic signed [7:0] quantized(input real value);
    real step, level;
    step  = 2.0 * VR / 256.0;
    level = $floor(value / step);
    if (level > 127.0)  level = 127.0;
    if (level < -128.0) level = -128.0;
    return $rtoi(level + 128.0) - 128;
  endfunction

  initial
    for (k = 0; k < LATENCY; k = k + 1) pipe[k] = 8'sd0;

  // The residue of the sample taken at a CLK fall is read at the next rise,
  // and its code leaves LATENCY - 1 rises later.
  always @(posedge clk) begin
    pipe[0] <= quantized(residue);
    for (k = 1; k < LATENCY; k = k + 1)
      pipe[k] <= pipe[k - 1];
  end

  assign code = pipe[LATENCY - 1];

endmodule
