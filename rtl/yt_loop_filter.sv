// Integrating loop filter and fine DAC code
`timescale 1ns / 1ps

module yt_loop_filter #(
    parameter int FRACTION_BITS = 10,
    parameter int CHECK_OFFSET  = 8,
    parameter int NUDGE_OFFSET  = 16
) (
    input  logic               clk,
    input  logic               load,
    input  logic [9:0]         load_code,
    input  logic               acq_update,
    input  logic signed [12:0] acq_sum,
    input  logic               track_update,
    input  logic signed [18:0] window_sum,
    input  logic [3:0]         acq_gain_num,
    input  logic [3:0]         acq_gain_shift,
    input  logic [3:0]         track_gain_num,
    input  logic [3:0]         track_gain_shift,
    input  logic               check_offset,
    input  logic               nudge_offset,
    output logic [9:0]         fine,
    output logic [30:0]        therm
);

  localparam int WIDTH = 10 + FRACTION_BITS;
  localparam logic signed [31:0] TOP = (32'sd1 <<< WIDTH) - 32'sd1;

  logic [WIDTH-1:0] accumulator;

  // Step is -K*sum in accumulator units, K = NUM / 2^SHIFT fine LSB per q8 sixth
  logic signed [17:0] acq_product;
  logic signed [23:0] track_product;
  logic signed [31:0] acq_step, track_step, next_value;

  assign acq_product   = 18'(acq_sum) * $signed({1'b0, acq_gain_num});
  assign track_product = 24'(window_sum) * $signed({1'b0, track_gain_num});
  assign acq_step      = (32'(acq_product) <<< FRACTION_BITS) >>> acq_gain_shift;
  assign track_step    = (32'(track_product) <<< FRACTION_BITS) >>> track_gain_shift;

  always_comb begin
    next_value = $signed({{(32 - WIDTH){1'b0}}, accumulator});
    if (acq_update)        next_value = next_value - acq_step;
    else if (track_update) next_value = next_value - track_step;
    if (next_value < 0)    next_value = 0;
    else if (next_value > TOP) next_value = TOP;
  end

  // DAC code with the check and nudge offsets
  logic [10:0] offset_code;
  logic [9:0]  next_code;
  logic [30:0] next_therm;

  always_comb begin
    offset_code = load ? 11'(load_code) : 11'(next_value[WIDTH-1 -: 10]);
    if (check_offset) offset_code = offset_code + 11'(CHECK_OFFSET);
    if (nudge_offset) offset_code = offset_code + 11'(NUDGE_OFFSET);
    next_code = offset_code[10] ? 10'h3ff : offset_code[9:0];
    for (int i = 0; i < 31; i++) next_therm[i] = (next_code[9:5] > 5'(i));
  end

  // The thermometer code is registered with the fine code, so the DAC never sees a decode glitch.
  // These flops have no reset, because load carries the reset codes on every edge in reset.
  always_ff @(posedge clk) begin
    accumulator <= load ? {load_code, {FRACTION_BITS{1'b0}}} : next_value[WIDTH-1:0];
    fine        <= next_code;
    therm       <= next_therm;
  end

endmodule
