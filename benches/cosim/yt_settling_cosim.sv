// d_cosim wrapper for the settling run: the loop logic closed around the behavioural ring
`timescale 1ns / 1ps

// Two Verilated libraries in one ngspice process clash, so the ring model and the logic share
// this one. Port widths and order follow yt_logic_cosim.
module yt_settling_cosim (
    // din = {rst_n, clk, sextant_clock}
    input  logic [2:0]  din,
    // cfg = {ratio[12:0], preset_en, preset_mode[1:0], preset_coarse[5:0], preset_fine[9:0]}
    input  logic [31:0] cfg,
    // dout = {update, locked, count_en, ring_en, bias_en, mode[2:0], fine[9:0], lsb[4:0], coarse[5:0]}
    output logic [28:0] dout,
    // therm = therm[30:0]
    output logic [30:0] therm
);

  logic [7:0] ring;
  logic [5:0] coarse;
  logic [4:0] lsb;
  logic [9:0] fine;
  logic [2:0] mode;
  logic       bias_en, ring_en, count_en, locked, update;

  yt_ring_model ring_model (
      .din ({count_en, din[0], din[1]}),
      .dout(ring)
  );

  yt_logic logic_core (
      .clk          (din[1]),
      .rst_n        (din[2]),
      .state        (ring[2:0]),
      .count        (ring[7:3]),
      .ratio        (cfg[31:19]),
      .preset_en    (cfg[18]),
      .preset_mode  (cfg[17:16]),
      .preset_coarse(cfg[15:10]),
      .preset_fine  (cfg[9:0]),
      .coarse       (coarse),
      .therm        (therm),
      .lsb          (lsb),
      .fine         (fine),
      .mode         (mode),
      .bias_en      (bias_en),
      .ring_en      (ring_en),
      .count_en     (count_en),
      .locked       (locked),
      .update       (update)
  );

  assign dout = {update, locked, count_en, ring_en, bias_en, mode, fine, lsb, coarse};

endmodule
