// d_cosim wrapper for the settling run: the loop logic closed around the behavioural ring
`timescale 1ns / 1ps

// Two Verilated libraries in one ngspice process clash, so the ring model and the logic share
// this one. The ports follow yt_logic_cosim, whose din is made here from the ring model.
module yt_settling_cosim (
    // din = {rst_n, clk, sextant_clock, preset_pvt[2:0]}
    input  logic [5:0]  din,
    // cfg = {ratio[12:0], preset_en, preset_mode[1:0], preset_coarse[4:0], preset_fine[9:0]}
    input  logic [30:0] cfg,
    // dout = {pvt[2:0], update, locked, count_en, ring_en, bias_en, mode[2:0], fine[9:0], lsb[4:0],
    //         coarse[4:0]}
    output logic [30:0] dout,
    // therm = therm[30:0]
    output logic [30:0] therm
);

  // ring = {count[4:0], state[2:0]}
  logic [7:0] ring;

  yt_ring_model ring_model (
      .din ({dout[25], din[3], din[4]}),
      .dout(ring)
  );

  yt_logic_cosim logic_cosim (
      .din  ({din[5], din[4], ring[2:0], ring[7:3], din[2:0]}),
      .cfg  (cfg),
      .bus  (21'd0),
      .dout (dout),
      .therm(therm)
  );

endmodule
