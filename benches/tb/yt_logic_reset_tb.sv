// Reset of yt_logic with unknown inputs, counting output bits still unknown
`timescale 1ns / 1ps

module yt_logic_reset_tb;

`include "yt_logic_dut.svh"

  int unknowns = 0;

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    unknown_bits = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) unknown_bits++;
  endfunction

  task automatic check(input string when);
    int found;
    found = unknown_bits(128'(coarse), 5) + unknown_bits(128'(therm), 31) +
            unknown_bits(128'(lsb), 5) + unknown_bits(128'(fine), 10) + unknown_bits(128'(pvt), 3) +
            unknown_bits(128'(mode), 3) + unknown_bits(128'(reg_rdata), 16) +
            unknown_bits(128'({bias_en, ring_en, count_en, locked, lock_lost, search_failed, update}), 7);
    $display("%-44s unknown output bits %0d (coarse %b fine %b pvt %b mode %b enables %b%b%b flags %b%b%b%b)",
             when, found, coarse, fine, pvt, mode, bias_en, ring_en, count_en,
             locked, lock_lost, search_failed, update);
    unknowns += found;
  endtask

  // Every input but the clock, the reset and the preset strap is unknown through reset
  task automatic apply_reset(input logic strap);
    rst_n         = 1'bx;
    state         = 'x;
    count         = 'x;
    reg_sel       = 1'bx;
    reg_write     = 1'bx;
    reg_addr      = 'x;
    reg_wdata     = 'x;
    preset_en     = strap;
    preset_mode   = strap ? 2'd2 : 2'bxx;
    preset_coarse = strap ? 5'd11 : 'x;
    preset_fine   = strap ? 10'd609 : 'x;
    preset_ratio  = strap ? 13'd5888 : 'x;
    preset_pvt    = strap ? 3'd5 : 'x;
    #7 rst_n = 1'b0;
    repeat (6) @(posedge clk);
    #1 check($sformatf("preset_en %0d, end of reset", strap));
  endtask

  initial begin
    // Start through the search: the samplers stay unknown, since the ring is off in Start
    apply_reset(1'b0);
    @(negedge clk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
    rst_n     = 1'b1;
    repeat (20) @(posedge clk);
    #1 check("preset_en 0, 20 cycles after reset");

    // Preset into tracking: the samplers give a valid state after reset
    apply_reset(1'b1);
    @(negedge clk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
    state     = 3'b100;
    count     = 5'd0;
    rst_n     = 1'b1;
    repeat (20) @(posedge clk);
    #1 check("preset_en 1, 20 cycles after reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
