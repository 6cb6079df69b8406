// =============================================================================
// agreement_tb.sv  model residues at forced codes and held inputs
// =============================================================================
`timescale 1ns / 1ps

module agreement_tb;

  logic       clk = 1'b1;
  real        vin = 0.0;
  logic [2:0] force_code = 3'd0;
  logic [5:0] thermo;
  real        residue;

  always #50 clk = ~clk;

  bidfront_model stage (
    .clk        (clk),
    .vin        (vin),
    .slope      (0.0),
    .force_en   (1'b1),
    .force_code (force_code),
    .thermo     (thermo),
    .residue    (residue)
  );

  // One point a cycle: code and input set after the CLK rise, residue
  // read after the CLK fall that samples them.
  initial begin
    string  points, result;
    integer source, sink, count, code, total;
    real    value;
    if (!$value$plusargs("points=%s", points) || !$value$plusargs("out=%s", result)) begin
      $display("agreement_tb: +points=FILE and +out=FILE are needed");
      $fatal(1);
    end
    source = $fopen(points, "r");
    sink   = $fopen(result, "w");
    if (source == 0 || sink == 0) begin
      $display("agreement_tb: cannot open %s or %s", points, result);
      $fatal(1);
    end
    $fdisplay(sink, "code,vin_v,residue_v");
    total = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%d %f\n", code, value);
      if (count == 2) begin
        @(posedge clk);
        #1;
        force_code = code[2:0];
        vin        = value;
        @(negedge clk);
        #1;
        $fdisplay(sink, "%0d,%.9e,%.9e", thermo_ones(thermo), vin, residue);
        total = total + 1;
      end else if (count != -1) begin
        $display("agreement_tb: unreadable line in %s", points);
        $fatal(1);
      end
    end
    $fclose(source);
    $fclose(sink);
    $display("points = %0d", total);
    $finish;
  end

  function automatic integer thermo_ones(input logic [5:0] code);
    integer k;
    thermo_ones = 0;
    for (k = 0; k < 6; k = k + 1) thermo_ones = thermo_ones + code[k];
  endfunction

endmodule
