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
`timescale 1ns / 1ps

module yt_phase_detector #(
    parameter int ACQ_LENGTH   = 4,
    parameter int LOOP_LENGTH  = 20,
    parameter int BLOCK_LENGTH = 40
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

  // Acquisition groups and loop blocks
  yt_block_sum #(
      .LENGTH(ACQ_LENGTH),
      .WIDTH (13)
  ) acq_groups (
      .clk  (clk),
      .rst_n(rst_n),
      .clear(clear),
      .valid(pair_valid),
      .error(error),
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
      .error(error),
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
      .error(error),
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
