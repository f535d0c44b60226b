// Behavioural ring, samplers and counter for logic testbenches
//
// The ring frequency is a linear band table plus the fine code times the LSB, all scaled by
// trim_gain for each PVT trim code above trim_reference. The coarse part and the trim's scale
// follow a change with a first-order lag to stand in for the DAC's settling. At each ref edge the
// phase is sampled into the six-state code and the Gray-coded ring count. The count steps
// count_delay sextants into the cycle, and its upper bits read stale until ripple_end, as the
// counter timing run places them (4.55 and 6.02 at tt, doc/notes/counter-edge-drawn-block.md).
`timescale 1ns / 1ps

module yt_ring_table (
    input  logic        clk,
    input  logic        ring_en,
    input  logic        count_en,
    input  logic [4:0]  coarse,
    input  logic [9:0]  fine,
    input  logic [2:0]  pvt,
    output logic [2:0]  state,
    output logic [4:0]  count
);

  real band_low   = 780.0e6;
  real band_step  = 15.0e6;
  real fine_lsb   = 45.0e3;
  real coarse_tau = 0.4e-6;
  real count_delay = 4.55;
  real ripple_end  = 6.02;
  real drift      = 0.0;
  real trim_gain  = 1.083;
  int  trim_reference = 4;
  real start_phase = 0.37;
  real period     = 25.0e-9;

  real phase, coarse_frequency, trim_scale, frequency;
  int  cycles;

  function automatic logic [2:0] encode(input int sextant);
    unique case (sextant)
      0: encode = 3'b100;
      1: encode = 3'b110;
      2: encode = 3'b010;
      3: encode = 3'b011;
      4: encode = 3'b001;
      default: encode = 3'b101;
    endcase
  endfunction

  // The trim is unknown until the logic's first edge in reset.
  function automatic real scale_of(input logic [2:0] code);
    if ($isunknown(code)) scale_of = 1.0;
    else                  scale_of = trim_gain ** (int'(code) - trim_reference);
  endfunction

  task automatic restart();
    phase            = start_phase;
    cycles           = 0;
    coarse_frequency = band_low + band_step * coarse;
    trim_scale       = scale_of(pvt);
    drift            = 0.0;
  endtask

  initial begin
    restart();
    frequency = coarse_frequency;
    state     = 3'b100;
    count     = 5'd0;
  end

  // Phase advance and retimed samples
  always @(posedge clk) begin
    real target, earlier, position, settle, since;
    int  whole_before, whole_after, sextant, counted, upper;
    settle           = 1.0 - $exp(-period / coarse_tau);
    target           = band_low + band_step * coarse + drift;
    coarse_frequency = coarse_frequency + (target - coarse_frequency) * settle;
    trim_scale       = trim_scale + (scale_of(pvt) - trim_scale) * settle;
    frequency        = trim_scale * (coarse_frequency + fine_lsb * (real'(fine) - 512.0));
    if (ring_en) begin
      earlier       = phase;
      phase        = phase + frequency * period;
      whole_before = int'($floor(earlier - count_delay / 6.0));
      whole_after  = int'($floor(phase - count_delay / 6.0));
      if (count_en) cycles = cycles + whole_after - whole_before;
      if (phase > 1.0e6) phase = phase - 1.0e6;
    end
    position  = 6.0 * (phase - $floor(phase));
    sextant = int'($floor(position));
    counted = cycles % 32;
    upper   = counted >> 2;
    // sextants since the count stepped; the stale reads may run on into the next cycle
    since   = position - count_delay;
    if (since < 0.0) since = since + 6.0;
    if (counted % 4 == 0 && since < ripple_end - count_delay)
      upper = ((counted + 31) % 32) >> 2;
    #2;
    state = encode(sextant);
    count = {3'(upper), 1'(counted >> 1), 1'((counted >> 1) ^ counted)};
  end

endmodule
