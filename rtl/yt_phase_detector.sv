// Sextant phase detector
//
// Each pair of consecutive valid samples gives one wrapped difference e in
// sixths with 8 fraction bits, with the expected advance 6*frac(N) removed.
// Acquisition sums groups of 4 differences. Tracking gives the loop the sum
// of each block of LOOP_LENGTH differences, and the lock monitor the sum of
// the last 120 (three blocks of BLOCK_LENGTH) at the end of each such block.
// A sample of 000 or 111 makes no difference, and the valid sample after it
// only becomes the new reference, so every difference spans exactly one ref
// cycle.
//
// A difference within a quarter sixth of the wrap point at +-3 could be the
// ring's advance or that advance a whole cycle the other way, so the sums take
// it as the midpoint, near 0. One difference later half a cycle follows when
// both neighbours lean the other way, the trace of a sample that the aperture
// put across an edge. While the mean difference lies beyond 1.5 sixths, as after
// a step in frequency, the difference takes the mean's side at once. The wrap
// output keeps the face value, which the integer check counts against.
`timescale 1ns / 1ps

module yt_phase_detector #(
    parameter int ACQ_LENGTH   = 4,
    parameter int LOOP_LENGTH  = 20,
    parameter int BLOCK_LENGTH = 40,
    parameter int AMBIGUOUS    = 704,
    parameter int SIDE         = 128,
    parameter int MEAN_SHIFT   = 3,
    parameter int MEAN_LIMIT   = 384,
    parameter int VOTE         = 2
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic [2:0]         state,
    input  logic [7:0]         ratio_frac,

    output logic [2:0]         sextant,
    output logic               sextant_valid,
    output logic               pair_valid,
    output logic signed [1:0]  wrap,

    output logic               acq_done,
    output logic signed [12:0] acq_sum,
    output logic               track_done,
    output logic signed [15:0] loop_sum,
    output logic               window_done,
    output logic signed [18:0] window_sum
);

  // State decode
  always_comb begin
    sextant_valid = 1'b1;
    unique case (state)
      3'b100:  sextant = 3'd0;
      3'b110:  sextant = 3'd1;
      3'b010:  sextant = 3'd2;
      3'b011:  sextant = 3'd3;
      3'b001:  sextant = 3'd4;
      3'b101:  sextant = 3'd5;
      default: begin
        sextant       = 3'd0;
        sextant_valid = 1'b0;
      end
    endcase
  end

  logic [2:0] previous;
  logic       previous_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous       <= 3'd0;
      previous_valid <= 1'b0;
    end else begin
      previous       <= sextant;
      previous_valid <= sextant_valid && !clear;
    end
  end

  assign pair_valid = sextant_valid && previous_valid;

  // Wrapped difference
  logic [2:0]         advance;
  logic [10:0]        expected;
  logic signed [12:0] raw;
  logic signed [10:0] error;

  assign advance  = (sextant >= previous) ? sextant - previous : sextant + 3'd6 - previous;
  assign expected = 11'(ratio_frac) * 11'd6;
  assign raw      = $signed({2'b00, advance, 8'h00}) - $signed({2'b00, expected});

  always_comb begin
    if (raw >= 13'sd768) begin
      error = 11'(raw - 13'sd1536);
      wrap  = -2'sd1;
    end else if (raw < -13'sd768) begin
      error = 11'(raw + 13'sd1536);
      wrap  = 2'sd1;
    end else begin
      error = 11'(raw);
      wrap  = 2'sd0;
    end
  end

  // Differences at the wrap point
  // They are found and placed from raw, beside the wrap and not behind it, because the path from
  // RATIO through the detector to the lock monitor's comparison is the logic's longest.
  localparam logic signed [12:0] HALF_CYCLE = 13'sd768;
  localparam logic signed [12:0] CYCLE      = 13'sd1536;
  localparam logic signed [12:0] NEAR_WRAP  = 13'(AMBIGUOUS);
  localparam logic signed [12:0] FAR_WRAP   = 13'(1536 - AMBIGUOUS);
  localparam logic signed [10:0] LEANING    = 11'(SIDE);
  localparam logic signed [15:0] MEAN_HIGH  = 16'(MEAN_LIMIT << MEAN_SHIFT);
  localparam logic signed [2:0]  VOTES      = 3'(VOTE);

  logic               plus, minus, ambiguous, mean_high, mean_low, deferred;
  logic signed [10:0] used, correction, resolved, carry;
  logic signed [15:0] mean;
  logic signed [1:0]  side, previous_side, deferred_side;
  logic signed [2:0]  vote;

  assign plus      = raw >= NEAR_WRAP && raw <= FAR_WRAP;
  assign minus     = raw <= -NEAR_WRAP && raw >= -FAR_WRAP;
  assign ambiguous = plus || minus;
  assign mean_high = mean >= MEAN_HIGH;
  assign mean_low  = mean <= -MEAN_HIGH;

  always_comb begin
    if (!ambiguous)     used = error;
    else if (mean_high) used = plus ? 11'(raw) : 11'(raw + CYCLE);
    else if (mean_low)  used = plus ? 11'(raw - CYCLE) : 11'(raw);
    else                used = plus ? 11'(raw - HALF_CYCLE) : 11'(raw + HALF_CYCLE);
  end

  // Half-cycle correction one difference later
  always_comb begin
    side = 2'sd0;
    if (pair_valid && !ambiguous && error >= LEANING)  side = 2'sd1;
    if (pair_valid && !ambiguous && error <= -LEANING) side = -2'sd1;
  end

  assign vote     = 3'(deferred_side) + 3'(side);
  assign resolved = !deferred      ? 11'sd0 :
                    vote <= -VOTES ? 11'(HALF_CYCLE) :
                    vote >= VOTES  ? -11'(HALF_CYCLE) : 11'sd0;
  assign carry    = pair_valid ? correction : 11'sd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mean          <= '0;
      previous_side <= '0;
      deferred_side <= '0;
      deferred      <= 1'b0;
      correction    <= '0;
    end else if (clear) begin
      mean          <= '0;
      previous_side <= '0;
      deferred_side <= '0;
      deferred      <= 1'b0;
      correction    <= '0;
    end else begin
      previous_side <= side;
      deferred_side <= previous_side;
      deferred      <= pair_valid && ambiguous && !mean_high && !mean_low;
      if (pair_valid) begin
        mean       <= mean + 16'(used) - (mean >>> MEAN_SHIFT);
        correction <= resolved;
      end
    end
  end

  // Acquisition groups and loop blocks
  yt_block_sum #(
      .LENGTH(ACQ_LENGTH),
      .WIDTH (13)
  ) acq_groups (
      .clk  (clk),
      .rst_n(rst_n),
      .clear(clear),
      .valid(pair_valid),
      .error(used),
      .carry(carry),
      .done (acq_done),
      .sum  (acq_sum)
  );

  yt_block_sum #(
      .LENGTH(LOOP_LENGTH),
      .WIDTH (16)
  ) loop_blocks (
      .clk  (clk),
      .rst_n(rst_n),
      .clear(clear),
      .valid(pair_valid),
      .error(used),
      .carry(carry),
      .done (track_done),
      .sum  (loop_sum)
  );

  // Monitor window of three blocks
  logic signed [15:0] block_sum, block_1, block_2;
  logic [1:0]         fill;
  logic signed [17:0] window_raw;

  yt_block_sum #(
      .LENGTH(BLOCK_LENGTH),
      .WIDTH (16)
  ) monitor_blocks (
      .clk  (clk),
      .rst_n(rst_n),
      .clear(clear),
      .valid(pair_valid),
      .error(used),
      .carry(carry),
      .done (window_done),
      .sum  (block_sum)
  );

  assign window_raw = 18'(block_sum) + 18'(block_1) + 18'(block_2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_1 <= '0;
      block_2 <= '0;
      fill    <= '0;
    end else if (clear) begin
      block_1 <= '0;
      block_2 <= '0;
      fill    <= '0;
    end else if (window_done) begin
      block_1 <= block_sum;
      block_2 <= block_1;
      if (fill != 2'd2) fill <= fill + 2'd1;
    end
  end

  // Scale a partly filled window to 120 differences, so the lock monitor's
  // first judgements after entering tracking see the mean error so far.
  always_comb begin
    unique case (fill)
      2'd0:    window_sum = 19'(window_raw) + (19'(window_raw) <<< 1);
      2'd1:    window_sum = 19'(window_raw) + (19'(window_raw) >>> 1);
      default: window_sum = 19'(window_raw);
    endcase
  end

endmodule
