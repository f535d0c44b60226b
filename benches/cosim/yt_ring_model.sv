// Behavioural ring for the loop's settling run
//
// A d_osc running at six times the ring frequency clocks this model, so each of its rising edges is
// one sextant of ring phase. The state and the ring-cycle count are sampled on the ref rising edge,
// as the samplers' and counter's retiming flip-flops do, and reach the logic one cycle later.
`timescale 1ns / 1ps

module yt_ring_model (
    // din = {count_en, sextant_clock, ref}
    input  logic [2:0] din,
    // dout = {count[4:0], state[2:0]}
    output logic [7:0] dout
);

  logic       count_en, sextant_clock, ref_clock;
  logic [2:0] sextant;
  logic [4:0] cycles;
  logic [2:0] state_q;
  logic [4:0] count_q;

  assign {count_en, sextant_clock, ref_clock} = din;

  // ring phase in sextants, one ring cycle counted at each wrap
  always_ff @(posedge sextant_clock) begin
    sextant <= (sextant == 3'd5) ? 3'd0 : sextant + 3'd1;
    if (sextant == 3'd5 && count_en) cycles <= cycles + 5'd1;
  end

  // retiming on ref; the low count bits are Gray coded as the Johnson pair is
  always_ff @(posedge ref_clock) begin
    unique case (sextant)
      3'd0: state_q <= 3'b100;
      3'd1: state_q <= 3'b110;
      3'd2: state_q <= 3'b010;
      3'd3: state_q <= 3'b011;
      3'd4: state_q <= 3'b001;
      default: state_q <= 3'b101;
    endcase
    count_q <= {cycles[4:2], cycles[1], cycles[1] ^ cycles[0]};
  end

  initial begin
    sextant = 3'd0;
    cycles  = 5'd0;
    state_q = 3'b100;
    count_q = 5'd0;
  end

  assign dout = {count_q, state_q};

endmodule
