// d_cosim wrapper for yt_logic
`timescale 1ns / 1ps

// The ngspice Verilator shim handles ports of at most 32 bits, and sorts
// ports by width class and then declaration order, so the codes are split
// over two output words, the static settings come in on a second input and
// the register bus on a third, declared last so that it follows cfg. cfg is
// full, so the preset trim rides at the bottom of din.
module yt_logic_cosim (
    // din = {rst_n, clk, state[2:0], count[4:0], preset_pvt[2:0]}
    input  logic [12:0] din,
    // cfg = {ratio[12:0], preset_en, preset_mode[1:0], preset_coarse[4:0], preset_fine[9:0]}
    input  logic [30:0] cfg,
    // bus = {write, reg_addr[3:0], reg_wdata[15:0]}, a register write on each clk edge with write high
    input  logic [20:0] bus,
    // dout = {pvt[2:0], update, locked, count_en, ring_en, bias_en, mode[2:0], fine[9:0], lsb[4:0],
    //         coarse[4:0]}
    output logic [30:0] dout,
    // therm = therm[30:0]
    output logic [30:0] therm
);

  logic [4:0] coarse;
  logic [4:0] lsb;
  logic [9:0] fine;
  logic [2:0] pvt;
  logic [2:0] mode;
  logic       bias_en, ring_en, count_en, locked, update;

  // Reads are not bridged out, and the sticky flags are not in dout.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  logic        lock_lost, search_failed;
  /* verilator lint_on UNUSEDSIGNAL */

  yt_logic logic_core (
      .clk          (din[11]),
      .rst_n        (din[12]),
      .state        (din[10:8]),
      .count        (din[7:3]),
      .reg_sel      (bus[20]),
      .reg_write    (bus[20]),
      .reg_addr     (bus[19:16]),
      .reg_wdata    (bus[15:0]),
      .reg_rdata    (reg_rdata),
      .preset_ratio (cfg[30:18]),
      .preset_en    (cfg[17]),
      .preset_mode  (cfg[16:15]),
      .preset_coarse(cfg[14:10]),
      .preset_fine  (cfg[9:0]),
      .preset_pvt   (din[2:0]),
      .coarse       (coarse),
      .therm        (therm),
      .lsb          (lsb),
      .fine         (fine),
      .pvt          (pvt),
      .mode         (mode),
      .bias_en      (bias_en),
      .ring_en      (ring_en),
      .count_en     (count_en),
      .locked       (locked),
      .lock_lost    (lock_lost),
      .search_failed(search_failed),
      .update       (update)
  );

  assign dout = {pvt, update, locked, count_en, ring_en, bias_en, mode, fine, lsb, coarse};

endmodule
