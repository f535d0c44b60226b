// Yamtick loop logic
//
// After reset the sequencer enables the bias, then the DAC, ring and counter, waits for the DAC
// current to settle and searches the coarse bands with the counter. The fine loop then acquires
// with the counter confirming floor(N), and hands over to tracking with the counter off. Lock,
// loss of lock and failed search are flagged, and a small register block sets the target.
//
// Ports (all synchronous to clk, the 40 MHz reference, except rst_n)
//   clk, rst_n                  reference and asynchronous reset, active low
//   state[2:0], count[4:0]      retimed sampler states and ring count, count[1:0] Gray coded
//   reg_sel, reg_write          register access in this cycle, write when reg_write is high
//   reg_addr[3:0], reg_wdata    address and write data
//   reg_rdata[15:0]             read data, registered, valid the cycle after a read
//   preset_en                   static strap: take the preset group at reset
//   preset_mode[1:0]            first state after reset (1 Acquire, 2 Track, otherwise Start)
//   preset_coarse, preset_fine  codes loaded in reset
//   preset_ratio[12:0]          RATIO loaded in reset; with preset_en low RATIO resets to 5888
//   coarse, therm, lsb          DAC codes, each from a flip-flop
//   fine[9:0], mode[2:0]        fine code and sequencer state
//                               (0 Reset, 1 Start, 2 Search, 3 Acquire, 4 Track, 5 Failed)
//   bias_en, ring_en, count_en  enables of bias, DAC and ring, and counter
//   locked, lock_lost           lock flag, sticky loss-of-lock flag
//   search_failed, update       sticky failed-search flag, fine-loop update strobe
//
// Registers
//   0x0 RATIO       rw  [12:0] N x 256, reset 5888; a write clears lock and retargets
//   0x1 CONTROL     rw  [0] enable (1), [1] coarse_manual, [2] fine_manual, [3] hold_acquire
//   0x2 MANUAL      rw  [9:0] fine (512), [14:10] coarse (0)
//   0x3 GAIN        rw  [3:0] acquire numerator (1), [7:4] acquire shift (4),
//                       [11:8] track numerator (3), [15:12] track shift (11)
//   0x4 LOCK_ENTER  rw  [15:0] good-update limit on the window error (691)
//   0x5 LOCK_EXIT   rw  [15:0] bad-update limit on the window error (1843)
//   0x6 CODE_STEP   rw  [11:0] fine codes per RATIO step, 8 fraction bits (889)
//   0x8 STATUS      r   [2:0] mode, [3] locked, [4] lock_lost (w1c), [5] search_failed (w1c),
//                       [6] confirmed, [7] count_en, [8] bias_en, [9] ring_en, [14:10] coarse
//   0x9 FINE        r   [9:0] fine code
`timescale 1ns / 1ps

module yt_logic #(
    parameter int BIAS_CYCLES      = 200,
    parameter int RING_CYCLES      = 200,
    parameter int FRACTION_BITS    = 10,
    parameter int ACQ_GAIN_NUM     = 1,
    parameter int ACQ_GAIN_SHIFT   = 4,
    parameter int TRACK_GAIN_NUM   = 3,
    parameter int TRACK_GAIN_SHIFT = 11,
    parameter int SETTLE_LIMIT     = 256,
    parameter int LOCK_ENTER       = 691,
    parameter int LOCK_EXIT        = 1843,
    parameter int COUNT_EDGE       = 0,
    parameter int RIPPLE_WINDOW    = 3,
    parameter int EDGE_GUARD       = 1,
    parameter int CHECK_OFFSET     = 8,
    parameter int CHECK_CYCLES     = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  state,
    input  logic [4:0]  count,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        preset_en,
    input  logic [1:0]  preset_mode,
    input  logic [4:0]  preset_coarse,
    input  logic [9:0]  preset_fine,
    input  logic [12:0] preset_ratio,

    output logic [4:0]  coarse,
    output logic [30:0] therm,
    output logic [4:0]  lsb,
    output logic [9:0]  fine,
    output logic [2:0]  mode,
    output logic        bias_en,
    output logic        ring_en,
    output logic        count_en,
    output logic        locked,
    output logic        lock_lost,
    output logic        search_failed,
    output logic        update
);

  logic [12:0] ratio;
  assign ratio         = preset_ratio;
  assign reg_rdata     = '0;
  assign lock_lost     = 1'b0;
  assign search_failed = 1'b0;

  localparam logic [2:0] MODE_RESET   = 3'd0;
  localparam logic [2:0] MODE_START   = 3'd1;
  localparam logic [2:0] MODE_SEARCH  = 3'd2;
  localparam logic [2:0] MODE_ACQUIRE = 3'd3;
  localparam logic [2:0] MODE_TRACK   = 3'd4;

  localparam logic [9:0] FINE_MID = 10'd512;

  logic reset_n;

  yt_reset_sync reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_n_sync(reset_n)
  );

  // Sampler capture
  logic [2:0] state_q;
  logic [4:0] count_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state_q <= '0;
      count_q <= '0;
    end else begin
      state_q <= state;
      count_q <= count;
    end
  end

  // Sequencer
  localparam int TIMER_WIDTH = $clog2(BIAS_CYCLES + RING_CYCLES + 1);

  logic [2:0]             next_mode;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   settled, confirmed, clear, restart;
  logic                   checking, next_checking, check_timeout;
  logic                   load;
  logic [9:0]             load_code;
  logic [4:0]             coarse_q;
  logic [9:0]             fine_q;
  logic [30:0]            therm_q;

  always_comb begin
    next_mode = mode;
    unique case (mode)
      MODE_RESET:
        if (preset_en && preset_mode == 2'd1)      next_mode = MODE_ACQUIRE;
        else if (preset_en && preset_mode == 2'd2) next_mode = MODE_TRACK;
        else                                       next_mode = MODE_START;
      // Search is encoded but not entered yet, so Start hands over to
      // Acquire at preset_coarse.
      MODE_START:
        if (timer == TIMER_WIDTH'(BIAS_CYCLES + RING_CYCLES)) next_mode = MODE_ACQUIRE;
      MODE_ACQUIRE:
        if (settled && confirmed) next_mode = MODE_TRACK;
      default: ;
    endcase
  end

  // The clear is held one cycle past a mode change, so no difference taken
  // across the change or under the old code reaches the new windows.
  assign clear     = (next_mode != mode) || restart || check_timeout ||
                     !(mode == MODE_ACQUIRE || mode == MODE_TRACK);
  assign load      = (mode == MODE_RESET);
  assign load_code = preset_en ? preset_fine : FINE_MID;

  // Integer check. A timeout restarts acquisition from the present code.
  localparam int CHECK_WIDTH = $clog2(CHECK_CYCLES + 1);
  logic [CHECK_WIDTH-1:0] check_timer;

  assign check_timeout = checking && (check_timer == CHECK_WIDTH'(CHECK_CYCLES));
  assign next_checking = (next_mode == MODE_ACQUIRE) && !check_timeout &&
                         (checking || (settled && !confirmed));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      checking    <= 1'b0;
      check_timer <= '0;
    end else begin
      checking    <= next_checking;
      check_timer <= next_checking ? check_timer + 1'b1 : '0;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode     <= MODE_RESET;
      restart  <= 1'b0;
      timer    <= '0;
      coarse_q <= '0;
      bias_en  <= 1'b0;
      ring_en  <= 1'b0;
      count_en <= 1'b0;
    end else begin
      mode     <= next_mode;
      restart  <= (next_mode != mode);
      timer    <= (next_mode == MODE_START) ? timer + 1'b1 : '0;
      if (mode == MODE_RESET) coarse_q <= preset_coarse;
      bias_en  <= (next_mode != MODE_RESET);
      ring_en  <= (next_mode == MODE_ACQUIRE) || (next_mode == MODE_TRACK) ||
                  (next_mode == MODE_SEARCH) ||
                  (next_mode == MODE_START && timer >= TIMER_WIDTH'(BIAS_CYCLES));
      // The counter's dynamic nodes drift with a stopped ring, so it waits for ring_en.
      count_en <= (next_mode == MODE_SEARCH) || (next_mode == MODE_ACQUIRE) ||
                  (next_mode == MODE_START && timer >= TIMER_WIDTH'(BIAS_CYCLES));
    end
  end

  // Detector
  logic [2:0]         sextant;
  logic               sextant_valid, pair_valid;
  logic signed [1:0]  wrap;
  logic               acq_done, track_done;
  logic signed [12:0] acq_sum;
  logic signed [18:0] window_sum;

  yt_phase_detector detector (
      .clk          (clk),
      .rst_n        (reset_n),
      .clear        (clear),
      .state        (state_q),
      .ratio_frac   (ratio[7:0]),
      .sextant      (sextant),
      .sextant_valid(sextant_valid),
      .pair_valid   (pair_valid),
      .wrap         (wrap),
      .acq_done     (acq_done),
      .acq_sum      (acq_sum),
      .track_done   (track_done),
      .window_sum   (window_sum)
  );

  yt_count_check #(
      .COUNT_EDGE   (COUNT_EDGE),
      .RIPPLE_WINDOW(RIPPLE_WINDOW),
      .EDGE_GUARD   (EDGE_GUARD)
  ) count_check (
      .clk          (clk),
      .rst_n        (reset_n),
      .clear        (clear || mode != MODE_ACQUIRE),
      .count        (count_q),
      .ratio_integer(ratio[12:8]),
      .sextant      (sextant),
      .sextant_valid(sextant_valid),
      .pair_valid   (pair_valid),
      .wrap         (wrap),
      .confirmed    (confirmed)
  );

  // Loop filter and monitors
  logic acq_update, track_update;
  assign acq_update   = (mode == MODE_ACQUIRE) && acq_done && !checking;
  assign track_update = (mode == MODE_TRACK) && track_done;

  yt_loop_filter #(
      .FRACTION_BITS   (FRACTION_BITS),
      .ACQ_GAIN_NUM    (ACQ_GAIN_NUM),
      .ACQ_GAIN_SHIFT  (ACQ_GAIN_SHIFT),
      .TRACK_GAIN_NUM  (TRACK_GAIN_NUM),
      .TRACK_GAIN_SHIFT(TRACK_GAIN_SHIFT),
      .CHECK_OFFSET    (CHECK_OFFSET)
  ) loop_filter (
      .clk          (clk),
      .rst_n        (reset_n),
      .load         (load),
      .load_code    (load_code),
      .acq_update   (acq_update),
      .acq_sum      (acq_sum),
      .track_update (track_update),
      .window_sum   (window_sum),
      .offset_enable(next_checking),
      .fine         (fine_q),
      .therm        (therm_q)
  );

  // Codes while in reset
  // The DAC gets the start codes from the first instant, not a cycle after reset, so the ring
  // and the fine cells' slow internal nodes start at their operating point.
  logic [30:0] therm_start;

  always_comb
    for (int i = 0; i < 31; i++) therm_start[i] = (load_code[9:5] > 5'(i));

  assign coarse = (mode == MODE_RESET) ? preset_coarse : coarse_q;
  assign fine   = (mode == MODE_RESET) ? load_code : fine_q;
  assign therm  = (mode == MODE_RESET) ? therm_start : therm_q;
  assign lsb    = fine[4:0];

  yt_lock_monitor #(
      .SETTLE_LIMIT(SETTLE_LIMIT),
      .LOCK_ENTER  (LOCK_ENTER),
      .LOCK_EXIT   (LOCK_EXIT)
  ) lock_monitor (
      .clk         (clk),
      .rst_n       (reset_n),
      .clear       (clear),
      .acq_update  (acq_update),
      .acq_sum     (acq_sum),
      .track_update(track_update),
      .window_sum  (window_sum),
      .settled     (settled),
      .locked      (locked)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) update <= 1'b0;
    else          update <= acq_update || track_update;
  end

endmodule
