// Register block on the synchronous select, write, address and data bus
`timescale 1ns / 1ps

module yt_registers #(
    parameter logic [12:0] RATIO_RESET = 13'd5888
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        load_preset,
    input  logic        preset_en,
    input  logic [12:0] preset_ratio,

    input  logic [2:0]  mode,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        search_failed,
    input  logic        confirmed,
    input  logic        count_en,
    input  logic        bias_en,
    input  logic        ring_en,
    input  logic [4:0]  coarse,
    input  logic [9:0]  fine,
    input  logic [2:0]  pvt,

    output logic [12:0] ratio,
    output logic        ratio_written,
    output logic signed [13:0] ratio_step,
    output logic        enable,
    output logic        coarse_manual,
    output logic        fine_manual,
    output logic        hold_acquire,
    output logic        pvt_manual,
    output logic [4:0]  manual_coarse,
    output logic [9:0]  manual_fine,
    output logic [2:0]  manual_pvt,
    output logic [3:0]  acq_gain_num,
    output logic [3:0]  acq_gain_shift,
    output logic [3:0]  track_gain_num,
    output logic [3:0]  track_gain_shift,
    output logic [15:0] lock_enter,
    output logic [15:0] lock_exit,
    output logic [11:0] code_step,
    output logic        clear_lock_lost,
    output logic        clear_search_failed
);

  localparam logic [3:0] ADDR_RATIO      = 4'h0;
  localparam logic [3:0] ADDR_CONTROL    = 4'h1;
  localparam logic [3:0] ADDR_MANUAL     = 4'h2;
  localparam logic [3:0] ADDR_GAIN       = 4'h3;
  localparam logic [3:0] ADDR_LOCK_ENTER = 4'h4;
  localparam logic [3:0] ADDR_LOCK_EXIT  = 4'h5;
  localparam logic [3:0] ADDR_CODE_STEP  = 4'h6;
  localparam logic [3:0] ADDR_MANUAL_PVT = 4'h7;
  localparam logic [3:0] ADDR_STATUS     = 4'h8;
  localparam logic [3:0] ADDR_FINE       = 4'h9;
  localparam logic [3:0] ADDR_PVT        = 4'hA;

  logic write;
  assign write = reg_sel && reg_write;

  // RATIO loads its preset on every edge in reset, because an input cannot be an async reset value.
  always_ff @(posedge clk) begin
    if (load_preset) begin
      ratio         <= preset_en ? preset_ratio : RATIO_RESET;
      ratio_step    <= '0;
      ratio_written <= 1'b0;
    end else begin
      ratio_written <= write && reg_addr == ADDR_RATIO;
      if (write && reg_addr == ADDR_RATIO) begin
        ratio      <= reg_wdata[12:0];
        ratio_step <= $signed({1'b0, reg_wdata[12:0]}) - $signed({1'b0, ratio});
      end
    end
  end

  // Control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable              <= 1'b1;
      coarse_manual       <= 1'b0;
      fine_manual         <= 1'b0;
      hold_acquire        <= 1'b0;
      pvt_manual          <= 1'b0;
      manual_coarse       <= 5'd0;
      manual_fine         <= 10'd512;
      manual_pvt          <= 3'd4;
      acq_gain_num        <= 4'd1;
      acq_gain_shift      <= 4'd4;
      track_gain_num      <= 4'd5;
      track_gain_shift    <= 4'd8;
      lock_enter          <= 16'd921;
      lock_exit           <= 16'd2765;
      code_step           <= 12'd889;
      clear_lock_lost     <= 1'b0;
      clear_search_failed <= 1'b0;
    end else begin
      clear_lock_lost     <= write && reg_addr == ADDR_STATUS && reg_wdata[4];
      clear_search_failed <= write && reg_addr == ADDR_STATUS && reg_wdata[5];
      if (write) begin
        unique case (reg_addr)
          ADDR_CONTROL: {pvt_manual, hold_acquire, fine_manual, coarse_manual, enable} <= reg_wdata[4:0];
          ADDR_MANUAL:  {manual_coarse, manual_fine} <= reg_wdata[14:0];
          ADDR_GAIN:    {track_gain_shift, track_gain_num, acq_gain_shift, acq_gain_num} <= reg_wdata;
          ADDR_LOCK_ENTER: lock_enter <= reg_wdata;
          ADDR_LOCK_EXIT:  lock_exit  <= reg_wdata;
          ADDR_CODE_STEP:  code_step  <= reg_wdata[11:0];
          ADDR_MANUAL_PVT: manual_pvt <= reg_wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  // Read data
  logic [15:0] read_value;

  always_comb begin
    unique case (reg_addr)
      ADDR_RATIO:      read_value = {3'b000, ratio};
      ADDR_CONTROL:    read_value = {11'h000, pvt_manual, hold_acquire, fine_manual, coarse_manual, enable};
      ADDR_MANUAL:     read_value = {1'b0, manual_coarse, manual_fine};
      ADDR_GAIN:       read_value = {track_gain_shift, track_gain_num, acq_gain_shift, acq_gain_num};
      ADDR_LOCK_ENTER: read_value = lock_enter;
      ADDR_LOCK_EXIT:  read_value = lock_exit;
      ADDR_CODE_STEP:  read_value = {4'h0, code_step};
      ADDR_MANUAL_PVT: read_value = {13'h0000, manual_pvt};
      ADDR_STATUS:     read_value = {1'b0, coarse, ring_en, bias_en, count_en, confirmed,
                                     search_failed, lock_lost, locked, mode};
      ADDR_FINE:       read_value = {6'h00, fine};
      ADDR_PVT:        read_value = {13'h0000, pvt};
      default:         read_value = 16'h0000;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                      reg_rdata <= '0;
    else if (reg_sel && !reg_write)  reg_rdata <= read_value;
  end

endmodule
