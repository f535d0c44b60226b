// yt_logic with every port on a testbench signal, and the 40 MHz reference clock

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  state;
  logic [4:0]  count;
  logic        reg_sel, reg_write;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        preset_en;
  logic [1:0]  preset_mode;
  logic [4:0]  preset_coarse;
  logic [9:0]  preset_fine;
  logic [12:0] preset_ratio;
  logic [2:0]  preset_pvt;
  logic [4:0]  coarse, lsb;
  logic [30:0] therm;
  logic [9:0]  fine;
  logic [2:0]  pvt;
  logic [2:0]  mode;
  logic        bias_en, ring_en, count_en, locked, lock_lost, search_failed, update;

  always #12.5 clk = !clk;

  yt_logic dut (.*);
