// Yamtick loop logic
//
// After reset the sequencer enables the bias, then the DAC, ring and counter, waits for the DAC
// current to settle, sets the PVT trim of the DAC's scale once with the counter at band 15, and
// searches the coarse bands. The fine loop acquires with the counter confirming floor(N) and hands
// over to tracking with the counter off, which steps to the next band when the fine code leaves its
// window. Acquisition that runs to a rail or past the fine detector's range searches again from the
// present band, and tracking turns the counter on for a short integer check at a fixed interval and
// goes back to acquisition on a whole-cycle slip. Lock, loss of lock and failed search are flagged,
// and a small register block sets the target and the manual codes (doc/registers.md).
`timescale 1ns / 1ps

module yt_logic #(
    parameter int BIAS_CYCLES   = 200,
    parameter int SETTLE_CYCLES = 400,
    parameter int COARSE_CYCLES = 64,
    parameter int PVT_CYCLES    = 64,
    parameter int PVT_START     = 2,
    parameter int PROBE_LIMIT   = 256,
    parameter int FRACTION_BITS = 10,
    parameter int SETTLE_LIMIT  = 256,
    parameter int COUNT_EDGE    = 5,
    parameter int RIPPLE_WINDOW = 3,
    parameter int EDGE_GUARD    = 1,
    parameter int CHECK_OFFSET  = 8,
    parameter int CHECK_CYCLES  = 512,
    parameter int NUDGE_OFFSET  = 16,
    parameter int NUDGE_IDLE    = 32,
    parameter int LOSS_RUN      = 16,
    parameter int EXIT_RUN      = 8,
    parameter int TRACK_BLOCK   = 20,
    parameter int BAND_HOP      = 392,
    parameter int RAIL_RUN      = 8,
    parameter int WATCH_PAIRS   = 8,
    parameter int SLIP_PAIRS    = 4,
    parameter int CHECK_INTERVAL = 4096,
    parameter int CHECK_LEAD    = 8,
    parameter int CHECK_PLAIN   = 24,
    parameter int SLIDE_UPDATES = 64,
    parameter int SLIDE_STEP    = 8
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
    input  logic [2:0]  preset_pvt,

    output logic [4:0]  coarse,
    output logic [30:0] therm,
    output logic [4:0]  lsb,
    output logic [9:0]  fine,
    output logic [2:0]  pvt,
    output logic [2:0]  mode,
    output logic        bias_en,
    output logic        ring_en,
    output logic        count_en,
    output logic        locked,
    output logic        lock_lost,
    output logic        search_failed,
    output logic        update
);

  localparam logic [2:0] MODE_RESET   = 3'd0;
  localparam logic [2:0] MODE_START   = 3'd1;
  localparam logic [2:0] MODE_SEARCH  = 3'd2;
  localparam logic [2:0] MODE_ACQUIRE = 3'd3;
  localparam logic [2:0] MODE_TRACK   = 3'd4;
  localparam logic [2:0] MODE_FAILED  = 3'd5;
  localparam logic [2:0] MODE_PVT     = 3'd6;

  localparam logic [2:0] PVT_RESET = 3'd4;

  localparam logic [9:0] FINE_MID  = 10'd512;
  localparam logic [9:0] FINE_LOW  = 10'd128;
  localparam logic [9:0] FINE_HIGH = 10'd895;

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

  // Registers
  logic [12:0]        ratio;
  logic               ratio_written;
  logic signed [13:0] ratio_step;
  logic               enable, coarse_manual, fine_manual, hold_acquire, pvt_manual;
  logic [4:0]         manual_coarse;
  logic [9:0]         manual_fine;
  logic [2:0]         manual_pvt;
  logic [3:0]         acq_gain_num, acq_gain_shift, track_gain_num, track_gain_shift;
  logic [15:0]        lock_enter, lock_exit;
  logic [11:0]        code_step;
  logic               clear_lock_lost, clear_search_failed;
  logic               confirmed, preset_pending;

  yt_registers registers (
      .clk                (clk),
      .rst_n              (reset_n),
      .reg_sel            (reg_sel),
      .reg_write          (reg_write),
      .reg_addr           (reg_addr),
      .reg_wdata          (reg_wdata),
      .reg_rdata          (reg_rdata),
      .load_preset        (preset_pending && mode == MODE_RESET),
      .preset_en          (preset_en),
      .preset_ratio       (preset_ratio),
      .mode               (mode),
      .locked             (locked),
      .lock_lost          (lock_lost),
      .search_failed      (search_failed),
      .confirmed          (confirmed),
      .count_en           (count_en),
      .bias_en            (bias_en),
      .ring_en            (ring_en),
      .coarse             (coarse),
      .fine               (fine),
      .pvt                (pvt),
      .ratio              (ratio),
      .ratio_written      (ratio_written),
      .ratio_step         (ratio_step),
      .enable             (enable),
      .coarse_manual      (coarse_manual),
      .fine_manual        (fine_manual),
      .hold_acquire       (hold_acquire),
      .pvt_manual         (pvt_manual),
      .manual_coarse      (manual_coarse),
      .manual_fine        (manual_fine),
      .manual_pvt         (manual_pvt),
      .acq_gain_num       (acq_gain_num),
      .acq_gain_shift     (acq_gain_shift),
      .track_gain_num     (track_gain_num),
      .track_gain_shift   (track_gain_shift),
      .lock_enter         (lock_enter),
      .lock_exit          (lock_exit),
      .code_step          (code_step),
      .clear_lock_lost    (clear_lock_lost),
      .clear_search_failed(clear_search_failed)
  );

  // Fine code for a new RATIO
  // The product and the prediction are registered in turn before the sequencer acts, to keep
  // the multiplier out of the sequencer's paths.
  logic signed [25:0] step_product;
  logic signed [18:0] prediction;
  logic               product_ready, retarget_pending, retarget_fits;
  logic [9:0]         retarget_code;

  assign prediction = $signed({9'd0, fine}) + 19'(step_product >>> 8);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step_product     <= '0;
      product_ready    <= 1'b0;
      retarget_pending <= 1'b0;
      retarget_fits    <= 1'b0;
      retarget_code    <= FINE_MID;
    end else begin
      step_product     <= ratio_step * $signed({1'b0, code_step});
      product_ready    <= ratio_written;
      retarget_pending <= product_ready;
      retarget_fits    <= prediction >= $signed({9'd0, FINE_LOW}) &&
                          prediction <= $signed({9'd0, FINE_HIGH});
      retarget_code    <= prediction[9:0];
    end
  end

  // Sequencer
  localparam int START_CYCLES = BIAS_CYCLES + SETTLE_CYCLES;
  localparam int TIMER_WIDTH  = $clog2(START_CYCLES + 1);

  logic [2:0]             next_mode;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   go_search, go_local, go_trim, retarget_acquire, change, restart, clear;
  logic                   escape, slip_found, check_reading, track_count, slide;
  logic                   acq_update, track_update, window_update;
  logic                   trimmed, probing;
  logic                   settled, lost, out_of_range, loss;
  logic                   checking, next_checking, check_timeout;
  logic                   search_start, trim_start, search_done, search_fail, search_measuring;
  logic [4:0]             search_band;
  logic [2:0]             search_trim;

  // The fine code shows an update three cycles after the update strobe.
  logic [2:0] update_delay;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) update_delay <= '0;
    else          update_delay <= {update_delay[1:0], update};
  end

  // Band hop. A tracking update that takes the fine code out of its window moves the band by one
  // and the fine code back by BAND_HOP on the next edge, and the detector and lock monitor run on
  // without a clear. The reload drops the accumulator's fraction, under one LSB against a band step
  // mismatch of up to 27. Past band 0 or 31, or with a manual band, it is a loss of lock.
  logic leaving_low, leaving_high, hop_up, hop_down, hop;
  logic [9:0] code, hop_code;

  assign leaving_low  = update_delay[2] && code < FINE_LOW;
  assign leaving_high = update_delay[2] && code > FINE_HIGH;
  assign hop_up       = leaving_high && coarse != 5'd31;
  assign hop_down     = leaving_low && coarse != 5'd0;
  assign hop          = (mode == MODE_TRACK) && (hop_up || hop_down) && enable && !coarse_manual &&
                        !fine_manual && !retarget_pending && !lost;
  assign hop_code     = hop_up ? code - 10'(BAND_HOP) : code + 10'(BAND_HOP);

  assign out_of_range = (leaving_low || leaving_high) && !hop;
  assign loss         = (mode == MODE_TRACK) && (lost || out_of_range);
  assign probing      = (mode == MODE_PVT) || (mode == MODE_SEARCH);

  always_comb begin
    next_mode        = mode;
    go_search        = 1'b0;
    go_local         = 1'b0;
    go_trim          = 1'b0;
    retarget_acquire = 1'b0;
    unique case (mode)
      MODE_RESET:
        if (preset_pending && preset_en && preset_mode == 2'd1)      next_mode = MODE_ACQUIRE;
        else if (preset_pending && preset_en && preset_mode == 2'd2) next_mode = MODE_TRACK;
        else                                                         next_mode = MODE_START;
      MODE_START:
        go_search = (timer == TIMER_WIDTH'(START_CYCLES));
      MODE_PVT:
        if (retarget_pending)  go_trim   = 1'b1;
        else if (pvt_manual)   go_search = 1'b1;
        else if (search_done)  go_search = 1'b1;
        else if (search_fail)  next_mode = MODE_FAILED;
      MODE_SEARCH:
        if (retarget_pending)  go_search = 1'b1;
        else if (search_done)  next_mode = MODE_ACQUIRE;
        else if (search_fail)  next_mode = MODE_FAILED;
      MODE_ACQUIRE, MODE_TRACK:
        if (retarget_pending) begin
          retarget_acquire = retarget_fits;
          go_search        = !retarget_fits;
        end else if (check_timeout || escape) begin
          go_search = 1'b1;
          go_local  = 1'b1;
        end else if (loss) begin
          go_search = 1'b1;
        end else if (slip_found) begin
          next_mode = MODE_ACQUIRE;
        end else if (mode == MODE_ACQUIRE && settled && confirmed && !hold_acquire) begin
          next_mode = MODE_TRACK;
        end
      MODE_FAILED:
        go_search = retarget_pending;
      default:
        next_mode = MODE_RESET;
    endcase
    // The trim is set once after start-up, so a search restarted later keeps it.
    if (go_search && mode != MODE_PVT && !trimmed && !pvt_manual) begin
      go_search = 1'b0;
      go_trim   = 1'b1;
    end
    if (go_search)        next_mode = coarse_manual ? MODE_ACQUIRE : MODE_SEARCH;
    if (go_trim)          next_mode = MODE_PVT;
    if (retarget_acquire) next_mode = MODE_ACQUIRE;
    if (!enable)          next_mode = MODE_RESET;
  end

  // The clear is held one cycle past a mode change or restart, so no difference taken across
  // the change or under the old code reaches the new windows.
  assign change       = (next_mode != mode) || go_search || go_trim || retarget_acquire;
  assign clear        = change || restart ||
                        !(probing || mode == MODE_ACQUIRE || mode == MODE_TRACK);
  assign search_start = enable && go_search && !coarse_manual;
  assign trim_start   = enable && go_trim;

  // Integer check. A timeout means the loop settled on the wrong integer, so the search restarts
  // from the present band.
  localparam int CHECK_WIDTH = $clog2(CHECK_CYCLES + 1);
  logic [CHECK_WIDTH-1:0] check_timer;

  assign check_timeout = checking && (check_timer == CHECK_WIDTH'(CHECK_CYCLES));
  assign next_checking = (next_mode == MODE_ACQUIRE) && !change && !check_timeout &&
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
      mode           <= MODE_RESET;
      preset_pending <= 1'b1;
      trimmed        <= 1'b0;
      restart        <= 1'b0;
      timer          <= '0;
      bias_en        <= 1'b0;
      ring_en        <= 1'b0;
      count_en       <= 1'b0;
      lock_lost      <= 1'b0;
      search_failed  <= 1'b0;
    end else begin
      mode           <= next_mode;
      preset_pending <= preset_pending && mode == MODE_RESET;
      trimmed        <= (next_mode != MODE_RESET) &&
                        (trimmed || next_mode == MODE_SEARCH || next_mode == MODE_ACQUIRE ||
                         next_mode == MODE_TRACK);
      restart        <= change;
      timer          <= (next_mode == MODE_START) ? timer + 1'b1 : '0;
      bias_en        <= (next_mode != MODE_RESET);
      ring_en        <= (next_mode == MODE_PVT) || (next_mode == MODE_SEARCH) ||
                        (next_mode == MODE_ACQUIRE) || (next_mode == MODE_TRACK) ||
                        (next_mode == MODE_FAILED) ||
                        (next_mode == MODE_START && timer >= TIMER_WIDTH'(BIAS_CYCLES));
      // The counter's dynamic nodes drift with a stopped ring, so it waits for ring_en.
      count_en       <= (next_mode == MODE_PVT) || (next_mode == MODE_SEARCH) ||
                        (next_mode == MODE_ACQUIRE) || track_count ||
                        (next_mode == MODE_START && timer >= TIMER_WIDTH'(BIAS_CYCLES));

      if ((loss || slip_found) && !retarget_pending) lock_lost <= 1'b1;
      else if (clear_lock_lost)      lock_lost <= 1'b0;
      if (probing && search_fail)    search_failed <= 1'b1;
      else if (clear_search_failed)  search_failed <= 1'b0;
    end
  end

  // Detector
  logic [2:0]         sextant;
  logic               sextant_valid, pair_valid;
  logic signed [1:0]  wrap;
  logic               acq_done, track_done, window_done;
  logic signed [12:0] acq_sum;
  logic signed [15:0] loop_sum;
  logic signed [18:0] window_sum;
  logic               pair_usable, pair_over, pair_under;
  logic signed [8:0]  advance;

  yt_phase_detector #(
      .LOOP_LENGTH(TRACK_BLOCK)
  ) detector (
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
      .loop_sum     (loop_sum),
      .window_done  (window_done),
      .window_sum   (window_sum)
  );

  yt_count_check #(
      .COUNT_EDGE   (COUNT_EDGE),
      .RIPPLE_WINDOW(RIPPLE_WINDOW),
      .EDGE_GUARD   (EDGE_GUARD)
  ) count_check (
      .clk          (clk),
      .rst_n        (reset_n),
      .clear        (clear || !(probing || mode == MODE_ACQUIRE || check_reading)),
      .count        (count_q),
      .ratio_integer(ratio[12:8]),
      .sextant      (sextant),
      .sextant_valid(sextant_valid),
      .pair_valid   (pair_valid),
      .wrap         (wrap),
      .confirmed    (confirmed),
      .pair_usable  (pair_usable),
      .over         (pair_over),
      .under        (pair_under),
      .advance      (advance)
  );

  // Whole-cycle slips and aliasing seen by the counter. In Acquire the pairs are judged in blocks
  // of WATCH_PAIRS, in Track over the reading part of each check.
  localparam int SLIP_WIDTH = $clog2(CHECK_PLAIN + 1);
  logic [SLIP_WIDTH-1:0] slip_pairs;
  logic                  slip, watch_judge, check_judge;

  assign watch_judge = (mode == MODE_ACQUIRE) && (slip_pairs == SLIP_WIDTH'(WATCH_PAIRS));

  yt_slip_check #(
      .MIN_PAIRS(SLIP_PAIRS),
      .WIDTH    (SLIP_WIDTH)
  ) slip_check (
      .clk        (clk),
      .rst_n      (reset_n),
      .clear      (clear || !(mode == MODE_ACQUIRE || check_reading) || watch_judge || check_judge),
      .pair_usable(pair_usable),
      .over       (pair_over),
      .under      (pair_under),
      .pairs      (slip_pairs),
      .slip       (slip)
  );

  // Acquisition escape. A code held at a rail for RAIL_RUN updates, or a block of pairs that shows
  // the ring past half the reference from the target, where the fine detector aliases, searches
  // again from the present band. Stepping the band toward the rail instead would take the ring
  // further from N.
  localparam int RAIL_WIDTH = $clog2(RAIL_RUN + 1);
  logic [RAIL_WIDTH-1:0] rail_run;
  logic                  at_rail;

  assign at_rail = (code == 10'd0) || (code == 10'h3ff);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)        rail_run <= '0;
    else if (clear)      rail_run <= '0;
    else if (acq_update) rail_run <= at_rail ? rail_run + 1'b1 : '0;
  end

  assign escape = (mode == MODE_ACQUIRE) && !coarse_manual && !fine_manual &&
                  ((rail_run == RAIL_WIDTH'(RAIL_RUN)) || (watch_judge && slip));

  // Integer check in Track. The counter runs for CHECK_LEAD + CHECK_PLAIN cycles at the end of every
  // CHECK_INTERVAL (a power of two), and its pairs are read from CHECK_LEAD cycles on. When that
  // plain read gives SLIP_PAIRS pairs, the check is judged there and the counter goes off.
  // Otherwise the held phase sits where the counter cannot be read. The counter then goes off and
  // the check slides the loop's phase: SLIDE_STEP q8 sixths are added to the loop's sum at each of
  // SLIDE_UPDATES updates, so the loop retards the ring by two sextants (32 us at the defaults) and
  // holds it there, which moves no 10 us mean by more than 10.4 kHz. The counter then reads again
  // for CHECK_LEAD + CHECK_PLAIN cycles, and the check is judged at the end of the interval. A read
  // after the slide that still decides nothing leaves the next interval to slide two sextants more.
  localparam int SLIDE_CYCLES = SLIDE_UPDATES * TRACK_BLOCK;
  localparam int CHECK_WINDOW = 2 * (CHECK_LEAD + CHECK_PLAIN) + SLIDE_CYCLES;
  localparam int INTERVAL_WIDTH = $clog2(CHECK_INTERVAL);
  localparam logic [INTERVAL_WIDTH-1:0] COUNT_FROM   = INTERVAL_WIDTH'(CHECK_INTERVAL - CHECK_WINDOW);
  localparam logic [INTERVAL_WIDTH-1:0] READ_FROM    = COUNT_FROM + INTERVAL_WIDTH'(CHECK_LEAD);
  localparam logic [INTERVAL_WIDTH-1:0] SLIDE_FROM   = READ_FROM + INTERVAL_WIDTH'(CHECK_PLAIN);
  localparam logic [INTERVAL_WIDTH-1:0] RECOUNT_FROM = SLIDE_FROM + INTERVAL_WIDTH'(SLIDE_CYCLES);
  localparam logic [INTERVAL_WIDTH-1:0] REREAD_FROM  = RECOUNT_FROM + INTERVAL_WIDTH'(CHECK_LEAD);

  logic [INTERVAL_WIDTH-1:0] track_timer, track_next;
  logic                      tracking, checked, plain_end, plain_judge;

  assign tracking      = (mode == MODE_TRACK) && !fine_manual;
  assign track_next    = (tracking && next_mode == MODE_TRACK && !change) ? track_timer + 1'b1 : '0;
  assign check_reading = tracking && !checked &&
                         ((track_timer >= READ_FROM && track_timer < SLIDE_FROM) || track_timer >= REREAD_FROM);
  assign plain_end     = check_reading && track_timer == SLIDE_FROM - 1'b1;
  assign plain_judge   = plain_end && slip_pairs >= SLIP_WIDTH'(SLIP_PAIRS);
  assign track_count   = !checked &&
                         ((track_next >= COUNT_FROM && track_next < SLIDE_FROM) || track_next >= RECOUNT_FROM);
  assign check_judge   = plain_judge || (check_reading && track_timer == '1);
  assign slip_found    = check_judge && slip;
  assign slide         = tracking && !checked && track_timer >= SLIDE_FROM && track_timer < RECOUNT_FROM;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      track_timer <= '0;
      checked     <= 1'b0;
    end else begin
      track_timer <= track_next;
      checked     <= (checked || plain_judge) && track_next != '0;
    end
  end

  // Band search, trim walk and phase nudge
  logic       nudge, nudge_more, nudge_before, more_before, nudge_change;
  logic [1:0] change_tail;

  assign nudge_change = (nudge != nudge_before) || (nudge_more != more_before);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      nudge_before <= 1'b0;
      more_before  <= 1'b0;
      change_tail  <= '0;
    end else begin
      nudge_before <= nudge;
      more_before  <= nudge_more;
      change_tail  <= {change_tail[0], nudge_change};
    end
  end

  yt_phase_nudge #(
      .IDLE_LIMIT(NUDGE_IDLE)
  ) phase_nudge (
      .clk          (clk),
      .rst_n        (reset_n),
      .active       ((probing && search_measuring) || checking),
      .keep         (probing),
      .pair_usable  (pair_usable),
      .nudge        (nudge),
      .more         (nudge_more)
  );

  // A walk decision needs band 15 to about 1 %, since a trim step moves it by 6 to 10 %. At tt the
  // DAC is within 3.1 % of a trim step 1.6 us after it (PVT_CYCLES of 64), 0.34 % of its current
  // and about 0.3 % of the frequency, when the probe starts to count.
  //
  // Samples reach the logic two edges after the code, so pairs stay skipped for three cycles
  // after the nudge offset changes. A probe keeps the offset to its end and measures at the
  // offset code, which raises its reading by at most twice NUDGE_OFFSET fine LSB.
  yt_band_search #(
      .SETTLE_CYCLES(COARSE_CYCLES),
      .TRIM_CYCLES  (PVT_CYCLES),
      .TRIM_START   (3'(PVT_START)),
      .PROBE_LIMIT  (PROBE_LIMIT)
  ) band_search (
      .clk        (clk),
      .rst_n      (reset_n),
      .start      (search_start),
      .start_trim (trim_start),
      .local_start(go_local),
      .start_band (coarse),
      .abort      (!probing && !search_start && !trim_start),
      .ratio      (ratio),
      .pair_usable(pair_usable),
      .advance    (advance),
      .hold       (nudge_change || change_tail != 2'b00),
      .band       (search_band),
      .trim       (search_trim),
      .measuring  (search_measuring),
      .done       (search_done),
      .failed     (search_fail)
  );

  // Loop filter and monitors
  logic       load;
  logic [9:0] load_code;

  assign acq_update   = (mode == MODE_ACQUIRE) && acq_done && !checking && !fine_manual;
  assign track_update  = (mode == MODE_TRACK) && track_done && !fine_manual;
  assign window_update = (mode == MODE_TRACK) && window_done && !fine_manual;

  always_comb begin
    load      = 1'b1;
    load_code = FINE_MID;
    if (mode == MODE_RESET)                    load_code = preset_pending && preset_en ? preset_fine : FINE_MID;
    else if (fine_manual)                      load_code = manual_fine;
    else if (retarget_acquire)                 load_code = retarget_code;
    else if (go_search || go_trim || probing)  load_code = FINE_MID;
    else if (hop)                              load_code = hop_code;
    else                                       load      = 1'b0;
  end

  yt_loop_filter #(
      .FRACTION_BITS(FRACTION_BITS),
      .CHECK_OFFSET (CHECK_OFFSET),
      .NUDGE_OFFSET (NUDGE_OFFSET),
      .SLIDE_STEP   (SLIDE_STEP)
  ) loop_filter (
      .clk             (clk),
      .load            (load),
      .load_code       (load_code),
      .acq_update      (acq_update),
      .acq_sum         (acq_sum),
      .track_update    (track_update),
      .loop_sum        (loop_sum),
      .acq_gain_num    (acq_gain_num),
      .acq_gain_shift  (acq_gain_shift),
      .track_gain_num  (track_gain_num),
      .track_gain_shift(track_gain_shift),
      .check_offset    (checking),
      .nudge_offset    (nudge),
      .nudge_more      (nudge_more),
      .slide           (slide),
      .code            (code),
      .fine            (fine),
      .therm           (therm)
  );

  assign lsb = fine[4:0];

  // Coarse code and trim. They are loaded on every edge in reset, like the fine code. The trim walk
  // probes band 15 whatever the coarse mode.
  always_ff @(posedge clk) begin
    if (mode == MODE_RESET)       coarse <= preset_pending && preset_en ? preset_coarse : 5'd0;
    else if (mode == MODE_PVT)    coarse <= search_band;
    else if (coarse_manual)       coarse <= manual_coarse;
    else if (mode == MODE_SEARCH) coarse <= search_band;
    else if (hop && hop_up)       coarse <= coarse + 5'd1;
    else if (hop)                 coarse <= coarse - 5'd1;
  end

  always_ff @(posedge clk) begin
    if (mode == MODE_RESET)    pvt <= preset_pending && preset_en ? preset_pvt : PVT_RESET;
    else if (pvt_manual)       pvt <= manual_pvt;
    else if (mode == MODE_PVT) pvt <= search_trim;
  end

  yt_lock_monitor #(
      .SETTLE_LIMIT(SETTLE_LIMIT),
      .EXIT_RUN    (EXIT_RUN),
      .LOSS_RUN    (LOSS_RUN)
  ) lock_monitor (
      .clk         (clk),
      .rst_n       (reset_n),
      .clear       (clear),
      .acq_update  (acq_update),
      .acq_sum     (acq_sum),
      .track_update(window_update),
      .window_sum  (window_sum),
      .lock_enter  (lock_enter),
      .lock_exit   (lock_exit),
      .settled     (settled),
      .locked      (locked),
      .lost        (lost)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) update <= 1'b0;
    else          update <= acq_update || track_update;
  end

endmodule
