// Settle and lock runs
//
// Lock is flagged after RUN_LENGTH monitor updates in a row below the entry limit and cleared
// after EXIT_RUN in a row above the exit limit; LOSS_RUN in a row above it is a loss of lock.
`timescale 1ns / 1ps

module yt_lock_monitor #(
    parameter int SETTLE_LIMIT = 256,
    parameter int RUN_LENGTH   = 4,
    parameter int EXIT_RUN     = 8,
    parameter int LOSS_RUN     = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               acq_update,
    input  logic signed [12:0] acq_sum,
    input  logic               track_update,
    input  logic signed [18:0] window_sum,
    input  logic [15:0]        lock_enter,
    input  logic [15:0]        lock_exit,
    output logic               settled,
    output logic               locked,
    output logic               lost
);

  localparam int RUN_WIDTH = $clog2((RUN_LENGTH > EXIT_RUN ? RUN_LENGTH : EXIT_RUN) + 1);
  localparam logic [RUN_WIDTH-1:0] RUN_FULL = RUN_WIDTH'(RUN_LENGTH);
  localparam logic [RUN_WIDTH-1:0] EXIT_FULL = RUN_WIDTH'(EXIT_RUN);

  logic [12:0] acq_magnitude;
  logic [18:0] window_magnitude;
  assign acq_magnitude    = acq_sum[12] ? 13'(-acq_sum) : 13'(acq_sum);
  assign window_magnitude = window_sum[18] ? 19'(-window_sum) : 19'(window_sum);

  logic [RUN_WIDTH-1:0] settle_run, good_run, bad_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_run <= '0;
      good_run   <= '0;
      bad_run    <= '0;
      locked     <= 1'b0;
    end else if (clear) begin
      settle_run <= '0;
      good_run   <= '0;
      bad_run    <= '0;
      locked     <= 1'b0;
    end else begin
      if (acq_update) begin
        if (acq_magnitude > 13'(SETTLE_LIMIT)) settle_run <= '0;
        else if (settle_run != RUN_FULL)        settle_run <= settle_run + 1'b1;
      end

      // Between the two limits both runs restart, which gives the hysteresis.
      if (track_update) begin
        if (window_magnitude < 19'(lock_enter)) begin
          bad_run <= '0;
          if (good_run != RUN_FULL) good_run <= good_run + 1'b1;
          if (good_run == RUN_FULL - 1'b1) locked <= 1'b1;
        end else if (window_magnitude > 19'(lock_exit)) begin
          good_run <= '0;
          if (bad_run != EXIT_FULL) bad_run <= bad_run + 1'b1;
          if (bad_run == EXIT_FULL - 1'b1) locked <= 1'b0;
        end else begin
          good_run <= '0;
          bad_run  <= '0;
        end
      end
    end
  end

  assign settled = (settle_run == RUN_FULL);

  // Loss of lock once the error has stayed above the exit limit for LOSS_RUN updates
  localparam int LOSS_WIDTH = $clog2(LOSS_RUN + 1);
  logic [LOSS_WIDTH-1:0] excess_run;
  logic                  excess;
  assign excess = window_magnitude > 19'(lock_exit);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      excess_run <= '0;
      lost       <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (clear) begin
        excess_run <= '0;
      end else if (track_update && !excess) begin
        excess_run <= '0;
      end else if (track_update && excess_run == LOSS_WIDTH'(LOSS_RUN - 1)) begin
        excess_run <= '0;
        lost       <= 1'b1;
      end else if (track_update) begin
        excess_run <= excess_run + 1'b1;
      end
    end
  end

endmodule
