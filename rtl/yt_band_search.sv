// Coarse band search and PVT trim walk with the ring counter
//
// Each probe sets a band with the fine code at mid-scale, waits SETTLE_CYCLES for the DAC, and
// sums the ring advance over four usable count pairs against 6N, giving the probe's frequency
// error with 1.7 MHz resolution. Bands are probed upwards from 0 in strides of 4, so no probe
// before the target has been passed runs beyond the counter's range, and the last stride is then
// bisected. The band whose mid-scale lies nearer the target wins. Band 0 already fast, band 31
// still slow, or a probe that never reads the counter ends the search as failed. A probe that
// gets no usable pair for a while measures at the code that the phase nudge raised.
//
// A local search starts at start_band and steps by one band, down while the probes run fast and
// up while they run slow, until a probe crosses the target, and keeps the nearer of the last two
// bands. Acquisition uses it when the ring has left the fine detector's range, so the search
// starts where the ring is rather than at band 0.
//
// The trim walk uses the same probes at band TRIM_BAND with TRIM_CYCLES of settling. It starts at
// TRIM_START and steps up while the probe is slow or down while it is fast, until the probe crosses
// the target, and keeps the nearer of the last two trims. Trim 0 still fast or trim 7 still slow ends
// the walk at that trim. A walk probe reading under a quarter of the target counts as fast, since
// only a ring beyond the counter's range reads that low at band 15.
`timescale 1ns / 1ps

module yt_band_search #(
    parameter int         SETTLE_CYCLES = 64,
    parameter int         TRIM_CYCLES   = 64,
    parameter logic [2:0] TRIM_START    = 3'd2,
    parameter int         PROBE_LIMIT   = 256,
    parameter int         STRIDE        = 4,
    parameter logic [4:0] TRIM_BAND     = 5'd15
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              start_trim,
    input  logic              local_start,
    input  logic [4:0]        start_band,
    input  logic              abort,
    input  logic [12:0]       ratio,
    input  logic              pair_usable,
    input  logic signed [8:0] advance,
    input  logic              hold,
    output logic [4:0]        band,
    output logic [2:0]        trim,
    output logic              measuring,
    output logic              done,
    output logic              failed
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    MEASURE,
    DECIDE,
    NEXT
  } phase_t;

  localparam int LONGEST_SETTLE = (SETTLE_CYCLES > TRIM_CYCLES) ? SETTLE_CYCLES : TRIM_CYCLES;
  localparam int TIMER_WIDTH    = $clog2(((LONGEST_SETTLE > PROBE_LIMIT) ? LONGEST_SETTLE : PROBE_LIMIT) + 1);

  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer, settle_last;
  logic                   walking, bisecting, choosing;
  logic                   local_search, first, downward;
  logic                   turned, descending;
  logic [1:0]             pairs;
  logic signed [19:0]     sum;
  logic [4:0]             low, high;
  logic signed [19:0]     low_error, high_error;

  // Error of one pair in 1/256 sixth: 256 times the advance less 6N
  logic signed [19:0] pair_error, next_sum;
  assign pair_error = $signed({{3{advance[8]}}, advance, 8'h00}) -
                      $signed({4'd0, ratio, 2'b00}) - $signed({5'd0, ratio, 1'b0});
  assign next_sum   = sum + pair_error;

  // Summed error of a walk probe reading a quarter of the target, -18N x 256. A walk probe below it
  // is taken as fast. Band 15 never runs that slow on a part that the trim can bring in, while a
  // ring up to a quarter of the target above the counter's 32 cycles a period wraps to such a reading.
  logic signed [19:0] quarter_error;
  assign quarter_error = -$signed({2'd0, ratio, 4'd0}) - $signed({6'd0, ratio, 1'b0});

  // Decision of a finished probe
  logic               fast, exact, walk_end, walk_on, crossing;
  logic [4:0]         stride_band, middle, chosen, probed;
  logic [19:0]        low_magnitude;
  assign fast          = (sum > 0) || (walking && sum < quarter_error);
  assign exact         = (sum == 0);
  assign walk_end      = fast ? (trim == 3'd0) : (trim == 3'd7);
  assign walk_on       = !turned || (fast == descending);
  assign crossing      = !first && (fast != downward);
  assign stride_band   = (band > 5'(31 - STRIDE)) ? 5'd31 : band + 5'(STRIDE);
  assign middle        = 5'((6'(low) + 6'(high)) >> 1);
  assign low_magnitude = 20'(-low_error);
  assign chosen        = (low_magnitude <= 20'(high_error)) ? low : high;
  assign probed        = walking ? {2'b00, trim} : band;
  assign settle_last   = walking ? TIMER_WIDTH'(TRIM_CYCLES - 1) : TIMER_WIDTH'(SETTLE_CYCLES - 1);

  assign measuring = (phase == MEASURE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      walking    <= 1'b0;
      bisecting  <= 1'b0;
      choosing   <= 1'b0;
      local_search <= 1'b0;
      first      <= 1'b0;
      downward   <= 1'b0;
      turned     <= 1'b0;
      descending <= 1'b0;
      pairs      <= '0;
      sum        <= '0;
      band       <= '0;
      trim       <= '0;
      low        <= '0;
      high       <= '0;
      low_error  <= '0;
      high_error <= '0;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else begin
      done   <= 1'b0;
      failed <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else if (start) begin
        phase        <= SETTLE;
        timer        <= '0;
        walking      <= 1'b0;
        bisecting    <= 1'b0;
        choosing     <= 1'b0;
        local_search <= local_start;
        first        <= 1'b1;
        downward     <= 1'b0;
        band         <= local_start ? start_band : 5'd0;
      end else if (start_trim) begin
        phase     <= SETTLE;
        timer     <= '0;
        walking   <= 1'b1;
        bisecting <= 1'b0;
        choosing  <= 1'b0;
        turned    <= 1'b0;
        band      <= TRIM_BAND;
        trim      <= TRIM_START;
      end else begin
        unique case (phase)
          IDLE: ;

          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == settle_last) begin
              if (choosing) phase <= IDLE;
              else          phase <= MEASURE;
              done  <= choosing;
              timer <= '0;
              pairs <= '0;
              sum   <= '0;
            end
          end

          // Pairs taken across a change of the nudge offset see two codes, so they are skipped.
          MEASURE: begin
            timer <= timer + 1'b1;
            if (pair_usable && !hold) begin
              sum   <= next_sum;
              pairs <= pairs + 1'b1;
              if (pairs == 2'd3) phase <= DECIDE;
            end else if (timer == TIMER_WIDTH'(PROBE_LIMIT - 1)) begin
              phase  <= IDLE;
              failed <= 1'b1;
            end
          end

          DECIDE: begin
            timer <= '0;
            if (exact) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else if (walking) begin
              if (fast) begin
                high       <= {2'b00, trim};
                high_error <= sum;
              end else begin
                low       <= {2'b00, trim};
                low_error <= sum;
              end
              turned     <= 1'b1;
              descending <= fast;
              if (!walk_on) begin
                phase <= NEXT;
              end else if (walk_end) begin
                phase <= IDLE;
                done  <= 1'b1;
              end else begin
                trim  <= fast ? trim - 1'b1 : trim + 1'b1;
                phase <= SETTLE;
              end
            end else if (!bisecting) begin
              // Only a local search walks down; a full search's first probe fast is band 0 fast.
              first <= 1'b0;
              if (crossing) begin
                bisecting <= 1'b1;
                phase     <= NEXT;
                if (fast) begin
                  high       <= band;
                  high_error <= sum;
                end else begin
                  low       <= band;
                  low_error <= sum;
                end
              end else if (fast && (!local_search || band == 5'd0)) begin
                phase  <= IDLE;
                failed <= 1'b1;
              end else if (!fast && band == 5'd31) begin
                phase  <= IDLE;
                failed <= 1'b1;
              end else if (fast) begin
                high       <= band;
                high_error <= sum;
                downward   <= 1'b1;
                band       <= band - 5'd1;
                phase      <= SETTLE;
              end else begin
                low       <= band;
                low_error <= sum;
                band      <= local_search ? band + 5'd1 : stride_band;
                phase     <= SETTLE;
              end
            end else begin
              if (fast) begin
                high       <= band;
                high_error <= sum;
              end else begin
                low       <= band;
                low_error <= sum;
              end
              phase <= NEXT;
            end
          end

          // Next bisection probe, or the choice once the interval is one code wide. The walk
          // steps by one trim code, so it comes here only for the choice.
          NEXT: begin
            if (high - low > 5'd1) begin
              band  <= middle;
              phase <= SETTLE;
            end else if (chosen != probed) begin
              if (walking) trim <= chosen[2:0];
              else         band <= chosen;
              choosing <= 1'b1;
              phase    <= SETTLE;
            end else begin
              phase <= IDLE;
              done  <= 1'b1;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
