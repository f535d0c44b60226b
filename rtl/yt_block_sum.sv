// Sum of each block of LENGTH valid differences
//
// done marks the difference that completes a block, with sum holding the whole block on that
// cycle; the next block starts from zero. clear drops a block in progress. carry, a late correction
// taken with a valid difference, shows in sum from the next difference on, in the next block when
// that difference ends one.
`timescale 1ns / 1ps

module yt_block_sum #(
    parameter int LENGTH = 4,
    parameter int WIDTH  = 13
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    clear,
    input  logic                    valid,
    input  logic signed [10:0]      error,
    input  logic signed [10:0]      carry,
    output logic                    done,
    output logic signed [WIDTH-1:0] sum
);

  localparam int COUNT_WIDTH = $clog2(LENGTH);

  logic signed [WIDTH-1:0] total;
  logic [COUNT_WIDTH-1:0]  count;

  assign sum  = total + WIDTH'(error);
  assign done = valid && !clear && (count == COUNT_WIDTH'(LENGTH - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      total <= '0;
      count <= '0;
    end else if (clear) begin
      total <= '0;
      count <= '0;
    end else if (done) begin
      total <= WIDTH'(carry);
      count <= '0;
    end else if (valid) begin
      total <= sum + WIDTH'(carry);
      count <= count + 1'b1;
    end
  end

endmodule
