// Replay of the logic bench's port record through the routed netlist of yt_logic
//
// Each line of +ports=FILE holds, in hexadecimal, the inputs in force at one rising edge of clk and
// the outputs after it, as the loop model around the Verilated RTL wrote them (Logic::record):
//   rst_n state count reg_sel reg_write reg_addr reg_wdata preset_en preset_mode preset_coarse
//   preset_fine preset_ratio preset_pvt | coarse therm lsb fine pvt mode bias_en ring_en count_en
//   locked lock_lost search_failed update reg_rdata
// The inputs change at the start of each 25 ns period and clk rises 12.5 ns later; the outputs are
// compared 1 ns before the next period, at every edge with rst_n high. (At time zero the Verilated
// RTL sees no falling edge of rst_n, so its asynchronously reset registers take their reset values
// at the first clock edge, one edge after the gates do.) From edge +from=N on, every net and pin of
// the netlist goes into +vcd=FILE, the switching activity of the flow's power figure, and the
// sequencer must be in Track with the lock flag high at every edge. Prints replay_cycles,
// replay_compared and replay_mismatches (compared edges whose outputs differ from the RTL's).
`timescale 1ns / 1ps

module yt_logic_replay_tb;
  reg         clk = 1'b0, rst_n, reg_sel, reg_write, preset_en;
  reg  [2:0]  state, preset_pvt;
  reg  [4:0]  count, preset_coarse;
  reg  [3:0]  reg_addr;
  reg  [15:0] reg_wdata;
  reg  [1:0]  preset_mode;
  reg  [9:0]  preset_fine;
  reg  [12:0] preset_ratio;

  wire [4:0]  coarse, lsb;
  wire [30:0] therm;
  wire [9:0]  fine;
  wire [2:0]  pvt, mode;
  wire        bias_en, ring_en, count_en, locked, lock_lost, search_failed, update;
  wire [15:0] reg_rdata;

  // the RTL's outputs after each edge
  reg  [4:0]  e_coarse, e_lsb;
  reg  [30:0] e_therm;
  reg  [9:0]  e_fine;
  reg  [2:0]  e_pvt, e_mode;
  reg         e_bias_en, e_ring_en, e_count_en, e_locked, e_lock_lost, e_search_failed, e_update;
  reg  [15:0] e_reg_rdata;

  yt_logic dut (
      .clk(clk), .rst_n(rst_n), .state(state), .count(count),
      .reg_sel(reg_sel), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .preset_en(preset_en), .preset_mode(preset_mode), .preset_coarse(preset_coarse), .preset_fine(preset_fine),
      .preset_ratio(preset_ratio), .preset_pvt(preset_pvt),
      .coarse(coarse), .therm(therm), .lsb(lsb), .fine(fine), .pvt(pvt), .mode(mode),
      .bias_en(bias_en), .ring_en(ring_en), .count_en(count_en),
      .locked(locked), .lock_lost(lock_lost), .search_failed(search_failed), .update(update));

  reg [1023:0] ports_file, vcd_file;
  reg [8*1024-1:0] line;
  integer from, fd, fields, edges, compared, mismatches, unlocked;

  initial begin
    if (!$value$plusargs("ports=%s", ports_file) || !$value$plusargs("vcd=%s", vcd_file) ||
        !$value$plusargs("from=%d", from)) begin
      $display("error: +ports=FILE +vcd=FILE +from=N are needed");
      $fatal(1);
    end
    fd = $fopen(ports_file, "r");
    if (fd == 0) begin
      $display("error: cannot read %0s", ports_file);
      $fatal(1);
    end
    edges = 0;
    compared = 0;
    mismatches = 0;
    unlocked = 0;
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                       rst_n, state, count, reg_sel, reg_write, reg_addr, reg_wdata, preset_en, preset_mode,
                       preset_coarse, preset_fine, preset_ratio, preset_pvt,
                       e_coarse, e_therm, e_lsb, e_fine, e_pvt, e_mode, e_bias_en, e_ring_en, e_count_en,
                       e_locked, e_lock_lost, e_search_failed, e_update, e_reg_rdata);
      if (fields != 27) begin
        $display("error: line %0d of %0s has %0d fields, not 27", edges + 1, ports_file, fields);
        $fatal(1);
      end
      if (edges == from) begin
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
      end
      #12.5 clk = 1'b1;
      #11.5;
      if (edges >= from && (mode !== 3'd4 || locked !== 1'b1)) unlocked = unlocked + 1;
      if (rst_n) compared = compared + 1;
      if (rst_n && {coarse, therm, lsb, fine, pvt, mode, bias_en, ring_en, count_en, locked, lock_lost, search_failed, update,
           reg_rdata} !== {e_coarse, e_therm, e_lsb, e_fine, e_pvt, e_mode, e_bias_en, e_ring_en, e_count_en, e_locked,
                            e_lock_lost, e_search_failed, e_update, e_reg_rdata}) begin
        if (mismatches < 10)
          $display("# edge %0d: mode %h fine %h locked %b, the RTL gives mode %h fine %h locked %b", edges, mode,
                   fine, locked, e_mode, e_fine, e_locked);
        mismatches = mismatches + 1;
      end
      #1 clk = 1'b0;
      edges = edges + 1;
    end
    $fclose(fd);
    if (edges <= from) begin
      $display("error: %0d edges in %0s, none after edge %0d", edges, ports_file, from);
      $fatal(1);
    end
    if (unlocked > 0) begin
      $display("error: %0d edges of the activity window are not in Track with the lock flag high", unlocked);
      $fatal(1);
    end
    $display("replay_cycles = %0d", edges);
    $display("replay_compared = %0d", compared);
    $display("replay_mismatches = %0d", mismatches);
    $finish;
  end
endmodule
