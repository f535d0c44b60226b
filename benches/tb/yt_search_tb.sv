// Band search and sequencer cases of yt_logic around the behavioural ring table
`timescale 1ns / 1ps

module yt_search_tb;

`include "yt_logic_dut.svh"

  yt_ring_table ring (
      .clk     (clk),
      .ring_en (ring_en),
      .count_en(count_en),
      .coarse  (coarse),
      .fine    (fine),
      .pvt     (pvt),
      .state   (state),
      .count   (count)
  );

  int failures = 0;
  int cases    = 0;

  // Listed misses
  int    listed_misses = 0;
  int    failures_before_listed;
  string listed_names = "";
  string failure_label = "FAIL";

  // Probe and lock records of one case, with the trim codes that the PVT step probes in turn
  int  probes, max_probe_band, searches, lock_cycle, cycle, trim_steps, hops, flag_drops;
  real max_probe_frequency, error_sum, probe_frequency;
  int  error_count;
  logic [4:0] last_coarse;
  logic [2:0] last_mode, last_pvt;
  logic       ever_locked, locked_before, nudge_before;
  int         nudges = 0, search_nudges = 0;
  string      trim_walk;

  always @(posedge clk) begin
    cycle = cycle + 1;
    probe_frequency = ring.scale_of(pvt) * (ring.band_low + ring.band_step * coarse);
    if ((mode == 3'd2 || mode == 3'd6) && (coarse != last_coarse || pvt != last_pvt) &&
        probe_frequency > max_probe_frequency)
      max_probe_frequency = probe_frequency;
    if (mode == 3'd2 && coarse != last_coarse) probes = probes + 1;
    if (mode == 3'd6 && last_mode != 3'd6) trim_steps = trim_steps + 1;
    if (mode == 3'd4 && last_mode == 3'd4 && coarse != last_coarse) hops = hops + 1;
    if (!locked && locked_before) flag_drops = flag_drops + 1;
    if (mode == 3'd6 && coarse == 5'd15 && (pvt != last_pvt || last_coarse != 5'd15))
      trim_walk = {trim_walk, $sformatf("%0d", pvt)};
    last_coarse = coarse;
    last_pvt    = pvt;
    last_mode   = mode;
    if (locked && !locked_before) lock_cycle = cycle;
    if (locked) ever_locked = 1'b1;
    locked_before = locked;
    if (dut.nudge && !nudge_before) begin
      nudges = nudges + 1;
      if (mode == 3'd2) search_nudges = search_nudges + 1;
    end
    nudge_before = dut.nudge;
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge clk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk);
    reg_sel   = 1'b1;
    reg_write = 1'b0;
    reg_addr  = address;
    @(negedge clk);
    reg_sel   = 1'b0;
    value     = reg_rdata;
  endtask

  task automatic start(input real low, input real step, input real lsb_hz, input logic [12:0] ratio);
    ring.band_low  = low;
    ring.band_step = step;
    ring.fine_lsb  = lsb_hz;
    preset_en      = 1'b1;
    preset_mode    = 2'd0;
    preset_coarse  = 5'd0;
    preset_fine    = 10'd512;
    preset_ratio   = ratio;
    preset_pvt     = 3'd4;
    rst_n          = 1'b0;
    ring.restart();
    repeat (4) @(posedge clk);
    probes = 0; searches = 0; lock_cycle = 0; cycle = 0; ever_locked = 1'b0; trim_steps = 0;
    max_probe_frequency = 0.0;
    trim_walk = "";
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Mean frequency error over the last cycles of a run
  task automatic run(input int total, input int window, input logic [12:0] ratio);
    real target;
    target      = 40.0e6 * real'(ratio) / 256.0;
    error_sum   = 0.0;
    error_count = 0;
    repeat (total - window) @(posedge clk);
    repeat (window) begin
      @(posedge clk);
      error_sum   = error_sum + ring.frequency - target;
      error_count = error_count + 1;
    end
  endtask

  task automatic expect_lock(input string name, input logic [12:0] ratio);
    real mean_error;
    cases      = cases + 1;
    mean_error = error_sum / error_count;
    $display("%-34s ratio %5d trim %0d (walk %s) band %2d fine %4d probes %2d top probe %7.1f MHz lock at %6.2f us error %8.1f kHz mode %0d locked %0d failed %0d",
             name, ratio, pvt, trim_walk, coarse, fine, probes, max_probe_frequency / 1e6,
             lock_cycle * 0.025, mean_error / 1e3, mode, locked, search_failed);
    if (!locked || search_failed || mean_error > 100.0e3 || mean_error < -100.0e3 || trim_steps > 1) begin
      failures = failures + 1;
      $display("  %s %s", failure_label, name);
    end
  endtask

  task automatic expect_failed(input string name);
    cases = cases + 1;
    $display("%-34s trim %0d (walk %s) band %2d probes %2d mode %0d ever locked %0d failed %0d",
             name, pvt, trim_walk, coarse, probes, mode, ever_locked, search_failed);
    if (!search_failed || ever_locked || mode != 3'd5) begin
      failures = failures + 1;
      $display("  FAIL %s", name);
    end
  endtask

  // A case known to fail stands between these two tasks. Its failures are taken back out of the
  // count and the case counts as a listed miss. A listed case that passes counts as a failure, so
  // that the list has to be pruned.
  task automatic begin_listed_miss();
    failures_before_listed = failures;
    failure_label = "MISS";
  endtask

  task automatic end_listed_miss(input string name);
    failure_label = "FAIL";
    if (failures > failures_before_listed) begin
      failures      = failures_before_listed;
      listed_misses = listed_misses + 1;
      listed_names  = {listed_names, " '", name, "'"};
      $display("  listed miss: %s", name);
    end else begin
      failures = failures + 1;
      $display("  FAIL %s is listed as a miss, but it passes", name);
    end
  endtask

  initial begin
    logic [12:0] ratios [3];
    real         drifts [2];
    int          drift_hops [2];
    ratios = '{13'd5504, 13'd5888, 13'd6144};
    drifts = '{-30.0e6, 30.0e6};
    drift_hops = '{2, 1};
    reg_sel = 1'b0; reg_write = 1'b0; reg_addr = '0; reg_wdata = '0;

    // Start-up through the search at three band tables: typical, 1.5 times fast, 0.7 times slow
    foreach (ratios[i]) begin
      start(780.0e6, 15.0e6, 45.0e3, ratios[i]);
      run(8000, 400, ratios[i]);
      expect_lock("start, typical table", ratios[i]);

      start(1.5 * 560.0e6, 1.5 * 15.0e6, 1.5 * 45.0e3, ratios[i]);
      run(8000, 400, ratios[i]);
      expect_lock("start, 1.5 times fast table", ratios[i]);

      start(0.7 * 1150.0e6, 0.7 * 30.0e6, 0.7 * 45.0e3, ratios[i]);
      run(8000, 400, ratios[i]);
      expect_lock("start, 0.7 times slow table", ratios[i]);
    end

    // Integer ratios with the counter at the late end of the counter runs (ss), six start phases
    ring.count_delay = 5.22;
    ring.ripple_end  = 7.16;
    for (int k = 0; k < 6; k++) begin
      ring.start_phase = (real'(k) + 0.5) / 6.0;
      start(780.0e6, 15.0e6, 45.0e3, 13'd6144);
      run(8000, 400, 13'd6144);
      expect_lock($sformatf("late counter, start sextant %0d", k), 13'd6144);
      start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
      run(8000, 400, 13'd5888);
      expect_lock($sformatf("late counter, start sextant %0d", k), 13'd5888);
    end
    ring.count_delay = 4.55;
    ring.ripple_end  = 6.02;
    ring.start_phase = 0.37;

    // Preset into tracking 2 MHz below 23.0, as the settling run starts
    start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
    preset_mode = 2'd2;
    preset_coarse = 5'd9;
    preset_fine = 10'd579;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    probes = 0;
    @(negedge clk);
    rst_n = 1'b1;
    run(1200, 400, 13'd5888);
    expect_lock("preset into tracking, 2 MHz low", 13'd5888);
    if (lock_lost || probes != 0 || trim_steps != 0 || pvt != 3'd4) begin
      failures = failures + 1;
      $display("  FAIL the preset tracking start lost lock, searched or left the preset trim");
    end

    // No band reaches the target at trim 7 (band 31 at 927 MHz), or band 0 is already above it at
    // trim 0 (872 MHz)
    start(420.0e6, 10.0e6, 45.0e3, 13'd6144);
    run(8000, 10, 13'd6144);
    expect_failed("highest band short of 24.0");
    if (pvt != 3'd7) begin
      failures = failures + 1;
      $display("  FAIL the PVT step ended at trim %0d, not 7", pvt);
    end
    start(1200.0e6, 15.0e6, 45.0e3, 13'd5504);
    run(8000, 10, 13'd5504);
    expect_failed("band 0 above 21.5");
    if (pvt != 3'd0) begin
      failures = failures + 1;
      $display("  FAIL the PVT step ended at trim %0d, not 0", pvt);
    end

    // Status read, flag clear and the enable
    begin
      logic [15:0] status, after, control;
      cases = cases + 1;
      read_register(4'h8, status);
      write_register(4'h8, 16'h0020);
      read_register(4'h8, after);
      write_register(4'h1, 16'h0000);
      repeat (4) @(posedge clk);
      read_register(4'h1, control);
      $display("%-34s status %h, after clear %h, control %h, mode %0d, bias_en %0d",
               "registers", status, after, control, mode, bias_en);
      if (status[2:0] != 3'd5 || !status[5] || after[5] || search_failed || control != 16'h0000 ||
          mode != 3'd0 || bias_en) begin
        failures = failures + 1;
        $display("  FAIL registers");
      end
    end

    // RATIO writes while locked: inside the band's fine range, then across it. From reset the search
    // locks 23.0 at trim 3, band 14, fine 653, where 23.25 needs fine 894, at the top of the middle
    // range of 128 to 895. The loop leaves the middle range on the way and hops to band 15 without a
    // probe. This case was a listed miss before the hop, when leaving the range restarted the search.
    // The preset case below takes the same step well inside the middle range.
    start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
    run(8000, 10, 13'd5888);
    probes = 0; ever_locked = 1'b0; cycle = 0; lock_cycle = 0;
    write_register(4'h0, 16'd5952);
    run(4000, 400, 13'd5952);
    expect_lock("RATIO 23.0 to 23.25 while locked", 13'd5952);
    if (probes != 0) begin
      failures = failures + 1;
      $display("  FAIL the step to 23.25 searched (%0d probes)", probes);
    end
    probes = 0; ever_locked = 1'b0; cycle = 0; lock_cycle = 0;
    write_register(4'h0, 16'd6144);
    run(8000, 400, 13'd6144);
    expect_lock("RATIO 23.25 to 24.0 while locked", 13'd6144);
    if (probes == 0 || trim_steps != 1) begin
      failures = failures + 1;
      $display("  FAIL the step to 24.0 made %0d probes and %0d PVT steps", probes, trim_steps);
    end

    // The same step from a preset into Acquire at 23.0, band 9 fine 624 at trim 4, where 23.25 lies
    // inside the band's fine range
    start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
    preset_mode = 2'd1;
    preset_coarse = 5'd9;
    preset_fine = 10'd624;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    run(4000, 10, 13'd5888);
    probes = 0; ever_locked = 1'b0; cycle = 0; lock_cycle = 0;
    write_register(4'h0, 16'd5952);
    run(4000, 400, 13'd5952);
    expect_lock("RATIO 23.0 to 23.25 from a preset", 13'd5952);
    if (probes != 0 || trim_steps != 0) begin
      failures = failures + 1;
      $display("  FAIL the step to 23.25 from a preset searched (%0d probes, %0d PVT steps)", probes, trim_steps);
    end

    // Drift of the whole table while locked, 30 MHz over 300 us each way, from band 14 fine 654 at
    // trim 3. The fine code leaves the middle range twice on the way down and once on the way up, and
    // each time the band hops with no probe and no loss of lock. This table's band step is 333 codes,
    // 59 fewer than the hop, and its coarse part lags the fine code by 0.4 us, so the lock flag can
    // drop for a few updates after a hop.
    foreach (drifts[i]) begin
      start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
      run(8000, 10, 13'd5888);
      ever_locked = 1'b0; cycle = 0; lock_cycle = 0; probes = 0; hops = 0; flag_drops = 0;
      repeat (12000) begin
        @(posedge clk);
        ring.drift = ring.drift + drifts[i] / 12000.0;
      end
      run(4000, 400, 13'd5888);
      expect_lock($sformatf("table drifting %0.0f MHz", drifts[i] / 1.0e6), 13'd5888);
      $display("  lock_lost %0d, probes %0d, band hops %0d, lock flag drops %0d", lock_lost, probes, hops,
               flag_drops);
      if (lock_lost || probes != 0 || hops != drift_hops[i]) begin
        failures = failures + 1;
        $display("  FAIL the drift lost lock, searched or made other than %0d band hops", drift_hops[i]);
      end
    end

    // PVT step on the typical table, whose band 15 lies at 1005 MHz at trim 4: the walk starts at
    // trim 2, climbs to the first fast trim and keeps it or the one below
    begin
      string walks [3];
      logic [2:0] trims [3];
      walks = '{"232", "23", "2343"};
      trims = '{3'd2, 3'd3, 3'd3};
      foreach (ratios[i]) begin
        start(780.0e6, 15.0e6, 45.0e3, ratios[i]);
        run(8000, 400, ratios[i]);
        expect_lock("PVT step", ratios[i]);
        if (trim_walk != walks[i] || pvt != trims[i] || trim_steps != 1) begin
          failures = failures + 1;
          $display("  FAIL the PVT step walked %s to trim %0d, expected %s to trim %0d", trim_walk, pvt,
                   walks[i], trims[i]);
        end
      end
    end

    // Manual trim written during Start: no PVT step, the search and loop at trim 6
    begin
      logic [15:0] trim_status;
      start(780.0e6, 15.0e6, 45.0e3, 13'd5888);
      repeat (20) @(posedge clk);
      write_register(4'h7, 16'd6);
      write_register(4'h1, 16'h0011);
      run(8000, 400, 13'd5888);
      read_register(4'hA, trim_status);
      expect_lock("manual trim 6", 13'd5888);
      if (trim_steps != 0 || pvt != 3'd6 || trim_status != 16'd6) begin
        failures = failures + 1;
        $display("  FAIL manual trim: %0d PVT steps, trim %0d, PVT register %0d", trim_steps, pvt, trim_status);
      end
    end

    $display("phase nudges %0d, %0d of them in search", nudges, search_nudges);
    $display("search_cases = %0d", cases);
    $display("search_failures = %0d", failures);
    $display("search_listed_misses = %0d", listed_misses);
    if (listed_misses == 0) listed_names = " none";
    $display("listed misses:%s", listed_names);
    $finish;
  end

endmodule
