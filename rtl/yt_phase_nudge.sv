// Phase nudge for a counter read that stays unusable
//
// While a probe or the integer check runs, IDLE_LIMIT cycles without a usable count pair mean
// that the ring phase sits where the counter cannot be read. We then raise the fine code until a
// usable pair comes, or for NUDGE_LIMIT cycles when the samples give none at all. A fixed move of
// three sixths is not enough, because near a half-integer ratio the samples alternate between two
// sextants three apart, and such a move lands on the same pair.
//
// With keep high a raised nudge stays until active falls, and a further IDLE_LIMIT cycles without
// a usable pair raise the code once more. A probe uses this, because just under a ratio where the
// samples repeat every few cycles (68/3, or an integer) the phase slides back into the ripple
// window as soon as the code drops. A steady offset keeps the phase sliding, and the second step
// moves the probe on when the first lands on such a ratio.
`timescale 1ns / 1ps

module yt_phase_nudge #(
    parameter int IDLE_LIMIT  = 32,
    parameter int NUDGE_LIMIT = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic active,
    input  logic keep,
    input  logic pair_usable,
    output logic nudge,
    output logic more
);

  localparam int IDLE_WIDTH  = $clog2(IDLE_LIMIT + 1);
  localparam int NUDGE_WIDTH = $clog2(NUDGE_LIMIT + 1);

  logic [IDLE_WIDTH-1:0]  idle;
  logic [NUDGE_WIDTH-1:0] length;
  logic                   idle_end;

  assign idle_end = (idle == IDLE_WIDTH'(IDLE_LIMIT - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle   <= '0;
      length <= '0;
      nudge  <= 1'b0;
      more   <= 1'b0;
    end else if (!active) begin
      idle   <= '0;
      length <= '0;
      nudge  <= 1'b0;
      more   <= 1'b0;
    end else if (nudge && keep) begin
      if (pair_usable) begin
        idle <= '0;
      end else if (idle_end) begin
        idle <= '0;
        more <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end else if (nudge) begin
      length <= length + 1'b1;
      if (pair_usable || length == NUDGE_WIDTH'(NUDGE_LIMIT - 1)) begin
        nudge <= 1'b0;
        idle  <= '0;
      end
    end else if (pair_usable) begin
      idle <= '0;
    end else if (idle_end) begin
      nudge  <= 1'b1;
      length <= '0;
      idle   <= '0;
    end else begin
      idle <= idle + 1'b1;
    end
  end

endmodule
