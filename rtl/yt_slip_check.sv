// Whole-cycle slip from the counter's pairs
//
// We tally the usable count pairs and those that read one ring cycle more or one less than the
// fine detector implies. A ring that has slipped to N + 1 or N - 1, or that lies past half the
// reference from the target, makes nearly every pair read so, while at N a lone difference that
// wraps by a whole cycle makes only its own pair disagree. So a slip is called only when at least
// MIN_PAIRS pairs were read and more than half of them disagree the same way.
`timescale 1ns / 1ps

module yt_slip_check #(
    parameter int MIN_PAIRS = 4,
    parameter int WIDTH     = 7
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             pair_usable,
    input  logic             over,
    input  logic             under,
    output logic [WIDTH-1:0] pairs,
    output logic             slip
);

  logic [WIDTH-1:0] over_pairs, under_pairs;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pairs       <= '0;
      over_pairs  <= '0;
      under_pairs <= '0;
    end else if (clear) begin
      pairs       <= '0;
      over_pairs  <= '0;
      under_pairs <= '0;
    end else if (pair_usable && pairs != '1) begin
      pairs       <= pairs + 1'b1;
      over_pairs  <= over_pairs + WIDTH'(over);
      under_pairs <= under_pairs + WIDTH'(under);
    end
  end

  assign slip = (pairs >= WIDTH'(MIN_PAIRS)) &&
                ({over_pairs, 1'b0} > {1'b0, pairs} || {under_pairs, 1'b0} > {1'b0, pairs});

endmodule
