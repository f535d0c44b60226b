// Integer check from the ring counter
//
// The count difference between consecutive ref samples must equal floor(N),
// plus the whole cycle that the detector's wrap implies, plus one when the
// ring passed the counter edge (entry into sextant COUNT_EDGE) within the
// partial advance. A sample is dropped when it lies within EDGE_GUARD sextants
// of the counter edge, where counter and samplers may disagree, or when the
// Gray low bits read zero and the sextant lies within RIPPLE_WINDOW sextants
// after the edge, while the upper bits may still ripple. A pair that reads one
// cycle more or less than expected is flagged, since a ring aliased past half
// the reference, or slipped by a whole cycle, makes most pairs read so.
`timescale 1ns / 1ps

module yt_count_check #(
    parameter int COUNT_EDGE    = 0,
    parameter int RIPPLE_WINDOW = 3,
    parameter int EDGE_GUARD    = 1,
    parameter int CONFIRM_RUN   = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic [4:0]        count,
    input  logic [4:0]        ratio_integer,
    input  logic [2:0]        sextant,
    input  logic              sextant_valid,
    input  logic              pair_valid,
    input  logic signed [1:0] wrap,
    output logic              confirmed,
    output logic              pair_usable,
    output logic              over,
    output logic              under,
    output logic signed [8:0] advance
);

  // Gray to binary on the Johnson pair
  logic [4:0] value;
  assign value = {count[4:2], count[1], count[1] ^ count[0]};

  logic [3:0] edge_offset;
  logic [2:0] edge_distance;
  logic       usable;
  assign edge_offset   = 4'(sextant) + 4'(6 - COUNT_EDGE);
  assign edge_distance = (edge_offset >= 4'd6) ? 3'(edge_offset - 4'd6) : 3'(edge_offset);
  assign usable = sextant_valid &&
                  edge_distance >= 3'(EDGE_GUARD) && edge_distance <= 3'(5 - EDGE_GUARD) &&
                  !(count[1:0] == 2'b00 && edge_distance < 3'(RIPPLE_WINDOW));

  logic [4:0] previous;
  logic [2:0] previous_distance;
  logic       previous_usable;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous          <= '0;
      previous_distance <= '0;
      previous_usable   <= 1'b0;
    end else begin
      previous          <= value;
      previous_distance <= edge_distance;
      previous_usable   <= usable && !clear;
    end
  end

  // Expected count difference, modulo 32
  logic [4:0] expected, delta;
  logic       crossed, check, pass;
  assign crossed  = edge_distance < previous_distance;
  assign expected = ratio_integer + 5'($unsigned(5'(wrap))) + 5'(crossed);
  assign delta    = value - previous;
  assign check    = pair_valid && usable && previous_usable && !clear;
  assign pass     = (delta == expected);
  assign over     = check && (delta == expected + 5'd1);
  assign under    = check && (delta == expected - 5'd1);

  // Ring advance over the pair in whole sixths, for the band search
  assign pair_usable = check;
  assign advance     = $signed({4'd0, delta}) * 9'sd6 +
                       $signed({6'd0, edge_distance}) - $signed({6'd0, previous_distance});

  localparam int RUN_WIDTH = $clog2(CONFIRM_RUN + 1);
  logic [RUN_WIDTH-1:0] run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
    end else if (clear) begin
      run <= '0;
    end else if (check) begin
      if (!pass)                          run <= '0;
      else if (run != RUN_WIDTH'(CONFIRM_RUN)) run <= run + 1'b1;
    end
  end

  assign confirmed = (run == RUN_WIDTH'(CONFIRM_RUN));

endmodule
