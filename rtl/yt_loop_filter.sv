// Integrating loop filter and fine DAC code
//
// The filter runs in four registered stages: the detector sums, the gain step of an update, the
// accumulator, and the DAC code with the check and nudge offsets. The stages keep the detector,
// the multiplier and the accumulator's adder out of one another's timing paths, and delay each
// update by three cycles, which the acquisition loop (an update every 4 cycles) and the tracking
// loop (every 20) can take. The offsets reach the DAC code only, never the accumulator, which
// the band hop and the rail count read as code.
//
// Tracking integrates the latest block of 20 differences, which is the ring's phase change since
// the last update, so the fine code follows the phase error itself. We don't feed the 120-difference
// window here, because its three-block average delays the loop by one update and cuts its noise
// suppression to that of a first-order loop of about 28 kHz.
`timescale 1ns / 1ps

module yt_loop_filter #(
    parameter int FRACTION_BITS = 10,
    parameter int CHECK_OFFSET  = 8,
    parameter int NUDGE_OFFSET  = 16,
    parameter int SLIDE_STEP    = 8
) (
    input  logic               clk,
    input  logic               load,
    input  logic [9:0]         load_code,
    input  logic               acq_update,
    input  logic signed [12:0] acq_sum,
    input  logic               track_update,
    input  logic signed [15:0] loop_sum,
    input  logic [3:0]         acq_gain_num,
    input  logic [3:0]         acq_gain_shift,
    input  logic [3:0]         track_gain_num,
    input  logic [3:0]         track_gain_shift,
    input  logic               check_offset,
    input  logic               nudge_offset,
    input  logic               nudge_more,
    input  logic               slide,
    output logic [9:0]         code,
    output logic [9:0]         fine,
    output logic [30:0]        therm
);

  localparam int WIDTH      = 10 + FRACTION_BITS;
  localparam int STEP_WIDTH = 24 + FRACTION_BITS;
  localparam logic signed [STEP_WIDTH:0] TOP = (STEP_WIDTH + 1)'((1 << WIDTH) - 1);

  // Detector sums. While the integer check slides the phase, each tracking sum carries SLIDE_STEP
  // more, so the loop holds the ring that much further behind at every update.
  logic               acq_ready, track_ready;
  logic signed [12:0] acq_held;
  logic signed [15:0] block_held;

  always_ff @(posedge clk) begin
    acq_ready   <= !load && acq_update;
    track_ready <= !load && track_update;
    acq_held    <= acq_sum;
    block_held  <= slide ? loop_sum + 16'(SLIDE_STEP) : loop_sum;
  end

  // Gain step, K*sum in accumulator units, K = NUM / 2^SHIFT fine LSB per q8 sixth
  logic signed [17:0]           acq_product;
  logic signed [23:0]           track_product;
  logic signed [STEP_WIDTH-1:0] acq_step, track_step, step;
  logic                         step_valid;

  assign acq_product   = 18'(acq_held) * $signed({1'b0, acq_gain_num});
  assign track_product = 24'(block_held) * $signed({1'b0, track_gain_num});
  assign acq_step      = (STEP_WIDTH'(acq_product) <<< FRACTION_BITS) >>> acq_gain_shift;
  assign track_step    = (STEP_WIDTH'(track_product) <<< FRACTION_BITS) >>> track_gain_shift;

  // Accumulator, saturated at both ends
  logic [WIDTH-1:0]           accumulator, difference;
  logic signed [STEP_WIDTH:0] wide_difference;

  assign wide_difference = $signed({{(STEP_WIDTH + 1 - WIDTH){1'b0}}, accumulator}) - (STEP_WIDTH + 1)'(step);
  assign difference      = (wide_difference < 0)   ? '0 :
                           (wide_difference > TOP) ? '1 :
                           wide_difference[WIDTH-1:0];

  assign code = accumulator[WIDTH-1 -: 10];

  // DAC code with the check and nudge offsets, held inside the code range
  logic [11:0] offset_code;
  logic [9:0]  next_code;
  logic [30:0] next_therm;

  always_comb begin
    offset_code = load ? 12'(load_code) : 12'(code);
    if (check_offset) offset_code = offset_code + 12'(CHECK_OFFSET);
    if (nudge_offset) offset_code = offset_code + 12'(NUDGE_OFFSET);
    if (nudge_more)   offset_code = offset_code + 12'(NUDGE_OFFSET);
    next_code = offset_code[11] ? 10'h000 : offset_code[10] ? 10'h3ff : offset_code[9:0];
    for (int i = 0; i < 31; i++) next_therm[i] = (next_code[9:5] > 5'(i));
  end

  // The thermometer code is registered with the fine code, so the DAC never sees a decode glitch.
  // These flops have no reset, because load carries the reset codes on every edge in reset.
  always_ff @(posedge clk) begin
    step_valid <= !load && (acq_ready || track_ready);
    step       <= acq_ready ? acq_step : track_step;
    if (load)            accumulator <= {load_code, {FRACTION_BITS{1'b0}}};
    else if (step_valid) accumulator <= difference;
    fine  <= next_code;
    therm <= next_therm;
  end

endmodule
