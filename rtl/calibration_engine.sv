// =============================================================================
// calibration_engine.sv  step-weight calibration and output correction
// =============================================================================

module calibration_engine #(
  parameter int LATENCY = 12
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic        [5:0] thermo,
  input  logic signed [7:0] backend,
  output logic              force_en,
  output logic        [2:0] force_code,
  output logic        [2:0] threshold,
  output logic        [3:0] dither,
  output logic              busy,
  output logic              done,
  output logic       [13:0] weight0,
  output logic       [13:0] weight1,
  output logic       [13:0] weight2,
  output logic       [13:0] weight3,
  output logic       [13:0] weight4,
  output logic       [13:0] weight5,
  output logic       [15:0] code,
  output logic              code_valid
);

  // ---------------------------------------------------------------------------
  // Sequence lengths
  // ---------------------------------------------------------------------------
  localparam int START_WAIT  = 32;
  localparam int CODE_WAIT   = 16;
  localparam int CODES       = 64;
  localparam int CODE_LENGTH = CODE_WAIT + CODES;

  // The code seen CODE_WAIT cycles after a code change belongs to the sample
  // taken LATENCY cycles earlier, so the dither count starts there.
  localparam logic [6:0] FIRST_SAMPLE = 7'(CODE_WAIT - LATENCY);

  // ---------------------------------------------------------------------------
  // Sequencer state
  // ---------------------------------------------------------------------------
  logic        [6:0]  count;
  logic               upper;
  logic signed [14:0] sum;
  logic        [13:0] weight [0:5];

  logic               last_count;
  logic               taking;
  logic        [6:0]  sample_index;
  logic signed [14:0] operand;
  logic signed [14:0] sum_next;
  logic        [13:0] measured;

  assign last_count   = (count == 7'(CODE_LENGTH - 1));
  assign taking       = force_en && (count >= 7'(CODE_WAIT));
  assign sample_index = count - FIRST_SAMPLE;
  assign dither       = sample_index[5:2];
  assign force_code   = upper ? threshold : threshold - 3'd1;

  // One adder serves both codes: it adds the codes of code j-1 and subtracts
  // those of code j, so the sum ends as the weight with 6 fractional bits.
  assign operand  = 15'(backend) ^ {15{upper}};
  assign sum_next = sum + operand + 15'(upper);
  assign measured = sum_next[14] ? 14'd0 : sum_next[13:0];

  // ---------------------------------------------------------------------------
  // Calibration sequence
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      force_en  <= 1'b0;
      upper     <= 1'b0;
      threshold <= 3'd1;
      count     <= 7'd0;
      sum       <= 15'sd0;
      for (int i = 0; i < 6; i++) weight[i] <= 14'd0;
    end else if (!busy) begin

      // A calibration is started once after reset, so the sequence begins
      // from the reset values of count, upper, threshold and sum.
      if (start && !done)
        busy <= 1'b1;

    end else if (!force_en) begin

      // start wait
      if (count == 7'(START_WAIT - 1)) begin
        force_en <= 1'b1;
        count    <= 7'd0;
      end else begin
        count <= count + 7'd1;
      end

    end else begin

      // wait, then take the codes
      if (taking)
        sum <= sum_next;

      if (!last_count) begin
        count <= count + 7'd1;
      end else begin
        count <= 7'd0;
        upper <= !upper;

        // store the weight of threshold j
        if (upper) begin
          for (int i = 0; i < 6; i++)
            if (threshold == 3'(i + 1)) weight[i] <= measured;
          sum <= 15'sd0;

          if (threshold == 3'd6) begin
            force_en <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b1;
          end else begin
            threshold <= threshold + 3'd1;
          end
        end
      end

    end
  end

  assign weight0 = weight[0];
  assign weight1 = weight[1];
  assign weight2 = weight[2];
  assign weight3 = weight[3];
  assign weight4 = weight[4];
  assign weight5 = weight[5];

  // ---------------------------------------------------------------------------
  // Thermometer delay
  // ---------------------------------------------------------------------------
  // The count of ones is delayed rather than the six bits, because the
  // correction needs the count alone.
  logic [2:0] ones;
  logic [2:0] ones_delay [1:LATENCY];

  assign ones = 3'(thermo[0]) + 3'(thermo[1]) + 3'(thermo[2])
              + 3'(thermo[3]) + 3'(thermo[4]) + 3'(thermo[5]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 1; k <= LATENCY; k++) ones_delay[k] <= 3'd0;
    end else begin
      ones_delay[1] <= ones;
      for (int k = 2; k <= LATENCY; k++) ones_delay[k] <= ones_delay[k - 1];
    end
  end

  // ---------------------------------------------------------------------------
  // Correction adder
  // ---------------------------------------------------------------------------
  logic [16:0] prefix1, prefix2, prefix3, prefix4, prefix5, prefix6;
  logic [16:0] steps;
  logic [16:0] total;
  logic [15:0] code_next;

  assign prefix1 = 17'(weight[0]);
  assign prefix2 = prefix1 + 17'(weight[1]);
  assign prefix3 = prefix2 + 17'(weight[2]);
  assign prefix4 = prefix3 + 17'(weight[3]);
  assign prefix5 = prefix4 + 17'(weight[4]);
  assign prefix6 = prefix5 + 17'(weight[5]);

  always_comb begin
    case (ones_delay[LATENCY])
      3'd1:    steps = prefix1;
      3'd2:    steps = prefix2;
      3'd3:    steps = prefix3;
      3'd4:    steps = prefix4;
      3'd5:    steps = prefix5;
      3'd6:    steps = prefix6;
      default: steps = 17'd0;
    endcase
  end

  // backend + 128 in offset binary, with the weights' 6 fractional bits kept.
  // Rounding to 10 bits here would leave each of the seven segments a fixed
  // error of up to half an LSB, which cost the model 0.8 to 3.1 dB of SNDR.
  assign total     = {3'b000, !backend[7], backend[6:0], 6'd0} + steps;
  assign code_next = total[16] ? 16'hffff : total[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 16'd0;
      code_valid <= 1'b0;
    end else begin
      code       <= code_next;
      code_valid <= done;
    end
  end

endmodule
