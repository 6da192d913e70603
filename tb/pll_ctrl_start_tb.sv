// pll_ctrl cold start, band search and Icp calibration against a behavioural VCO and line

`timescale 1ns / 1fs

module pll_ctrl_start_tb;

  `include "pll_ctrl_env.svh"

  localparam logic [7:0] SKIP_TRIM_ICP  = CONTROL_RESET | TRIM_OVERRIDE | ICP_OVERRIDE;
  localparam logic [7:0] SKIP_TRIM_BAND = CONTROL_RESET | TRIM_OVERRIDE | BAND_OVERRIDE;

  // Band whose frequency at 0.9 V is nearest the target, and how much nearer than the next
  task automatic nearest_band(output int best, output real margin_hz);
    real best_distance;
    real second_distance;
    best = 0;
    best_distance = 1e12;
    second_distance = 1e12;
    foreach (band_hz[code]) begin
      real distance;
      distance = band_hz[code] > TARGET_HZ ? band_hz[code] - TARGET_HZ : TARGET_HZ - band_hz[code];
      if (distance < best_distance) begin
        second_distance = best_distance;
        best_distance = distance;
        best = code;
      end else if (distance < second_distance) begin
        second_distance = distance;
      end
    end
    margin_hz = second_distance - best_distance;
  endtask

  // Band search alone, ending on the first edge of acquisition
  task automatic band_case(input string name, input int expected);
    real needed;
    start_run(0.0, SKIP_TRIM_ICP, ACQUIRE, 6000);
    needed = vctrl_for_target(entry_band);
    report(trace_states[$] == ACQUIRE && entry_band == 3'(expected) && needed >= 0.45 && needed <= 1.35, name,
           $sformatf("band %0d (expected %0d), 3.2 GHz at %.3f V, states %s",
                     entry_band, expected, needed, state_list()));
  endtask

  // Target swept across one band step, bands 70 MHz apart
  task automatic band_sweep(input real slope);
    int  best;
    real margin;
    real needed;
    kvco = slope;
    for (int offset_mhz = 0; offset_mhz <= 70; offset_mhz += 5) begin
      set_bands(TARGET_HZ - 4 * 70e6 + offset_mhz * 1e6, 70e6);
      nearest_band(best, margin);
      start_run(0.0, SKIP_TRIM_ICP, ACQUIRE, 6000);
      needed = vctrl_for_target(entry_band);
      report(trace_states[$] == ACQUIRE && needed >= 0.45 && needed <= 1.35
             && (entry_band == 3'(best) || margin < 6.25e6),
             $sformatf("band_search.sweep_kvco%0d_plus%0dMHz", int'(slope / 1e6), offset_mhz),
             $sformatf("band %0d (nearest %0d), 3.2 GHz at %.3f V", entry_band, best, needed));
    end
    kvco = KVCO_NOM;
  endtask

  // Icp calibration alone in band 4, which holds 3.2 GHz at 0.9 V
  task automatic icp_run(input real slope, input real phase, output logic [4:0] code, output logic fail);
    kvco = slope;
    set_bands(TARGET_HZ - 4 * 70e6, 70e6);
    override_codes = {5'd20, 3'd4};
    start_run(phase, SKIP_TRIM_BAND, ACQUIRE, 9000);
    code = entry_icp;
    fail = trace_status[6];
    kvco = KVCO_NOM;
  endtask

  function automatic real ideal_icp_code(input real slope);
    return 20.0 * KVCO_NOM / slope;
  endfunction

  // Every start phase within 6 % of 200 uA x 150 MHz/V, or at the clamp the code allows
  task automatic icp_sweep(input real slope);
    logic [4:0] code;
    logic       fail;
    bit         ok;
    real        ideal;
    real        worst;
    string      codes;
    ideal = ideal_icp_code(slope);
    ok = 1'b1;
    worst = 0.0;
    codes = "";
    for (int phase = 0; phase < 8; phase++) begin
      real error;
      icp_run(slope, phase / 8.0, code, fail);
      codes = {codes, $sformatf("%0d ", code)};
      error = (10.0 * code * slope / 1e6) / (200.0 * 150.0) - 1.0;
      if (error < 0)
        error = -error;
      if (error > worst)
        worst = error;
      if (ideal > 31.0)
        ok &= (code == 5'd31);
      else if (ideal < 8.0)
        ok &= (code == 5'd8);
      else
        ok &= (error <= 0.06);
      ok &= (fail === 1'b0) && (trace_states[$] == ACQUIRE);
    end
    report(ok, $sformatf("icp_calibration.kvco%0d", int'(slope / 1e6)),
           $sformatf("codes by start phase %s(ideal %.2f), worst Icp.Kvco error %.1f %%", codes, ideal, worst * 100));
  endtask

  initial begin
    logic [7:0] value;
    logic [4:0] code;
    logic       fail;
    bit         stayed;

    bench_name = "pll_ctrl_start_tb";

    // Cold start with the target 30 MHz above band 3 and 40 below band 4, line crossing at 70
    set_bands(2.95e9, 70e6);
    crossover = 70;
    start_run(0.0, CONTROL_RESET, LOCKED, 20000);
    report(state_list() == "0 1 2 3 4 5 6 ", "start.state_order", $sformatf("states %s", state_list()));
    report(trace_edges[BIAS_WAIT] >= 255 && trace_edges[BIAS_WAIT] <= 258, "start.bias_wait_256",
           $sformatf("%0d edges in bias wait", trace_edges[BIAS_WAIT]));
    report(trim_mode_wrong == 0 && trace_edges[TRIM] > 0, "start.trim_mode_only_in_trim",
           $sformatf("%0d edges with trim_mode unlike the state", trim_mode_wrong));
    report(force_wrong == 0 && force_order_ok, "start.force_levels",
           $sformatf("%0d edges with force unlike the state, 0.6 V before 1.2 V %0d", force_wrong, force_order_ok));
    report(force_low_edges >= 4096 + 16 && force_low_edges <= 4096 + 48
           && force_high_edges >= 4096 + 16 && force_high_edges <= 4096 + 48,
           "start.icp_windows_4096", $sformatf("%0d edges at 0.6 V, %0d at 1.2 V", force_low_edges, force_high_edges));
    report(entry_code == crossover - 1 || entry_code == crossover, "start.trim_at_crossover",
           $sformatf("line code %0d, crossing between %0d and %0d", entry_code, crossover - 1, crossover));
    report(entry_band == 3'd4 && vctrl_for_target(entry_band) >= 0.45 && vctrl_for_target(entry_band) <= 1.35,
           "start.band_nearest", $sformatf("band %0d, 3.2 GHz at %.3f V", entry_band, vctrl_for_target(entry_band)));
    report(entry_icp == 5'd20, "start.icp_code_20", $sformatf("icp %0d at Kvco 150 MHz/V", entry_icp));
    report(trace_edges[ACQUIRE] >= 64 && trace_edges[ACQUIRE] <= 70, "start.lock_after_64_hits",
           $sformatf("%0d edges in acquisition with win high", trace_edges[ACQUIRE]));
    read_status(value);
    report(lock === 1'b1 && rnd_en === 1'b1 && value[1:0] == 2'b11 && value[7:6] == 2'b00,
           "start.locked_with_randomizer", $sformatf("lock %b rnd_en %b status %h", lock, rnd_en, value));
    read_register(ADDR_CODES, value);
    report(value == {icp, band} && value == {entry_icp, entry_band}, "start.codes_read_in_use",
           $sformatf("codes read %h, outputs icp %0d band %0d", value, icp, band));
    read_register(ADDR_TRIM, value);
    report(value == {1'b0, coarse, trim}, "start.trim_read_in_use",
           $sformatf("trim read %h, outputs %0d", value, line_code()));

    // Acquisition in bypass, checked on a second start that stops at its first edge
    start_run(0.0, SKIP_TRIM_ICP, ACQUIRE, 6000);
    stayed = 1'b1;
    repeat (40) begin
      stayed &= (rnd_en === 1'b0) && (lock === 1'b0) && (force_level === FORCE_OFF);
      next_edge();
    end
    report(stayed, "start.acquire_bypass", "rnd_en, lock or force seen in acquisition");

    // Target between two bands: the nearer is kept whichever side it lies
    set_bands(3.225e9 - 5 * 70e6, 70e6);
    band_case("band_search.nearer_above", 5);
    set_bands(3.185e9 - 2 * 70e6, 70e6);
    band_case("band_search.nearer_below", 2);
    set_bands(3.1625e9 - 4 * 75e6, 75e6);
    band_case("band_search.tie_keeps_higher", 5);
    set_bands(TARGET_HZ - 7 * 60e6 + 10e6, 60e6);
    band_case("band_search.top_band", 7);
    set_bands(TARGET_HZ - 10e6, 60e6);
    band_case("band_search.bottom_band", 0);

    band_sweep(150e6);
    band_sweep(100e6);
    band_sweep(220e6);

    // Unreachable target, band_fail on the third timeout
    set_bands(2.60e9, 40e6);
    start_run(0.0, SKIP_TRIM_ICP, 4'hf, 3 * (3200 + 8192) + 400);
    report(acquire_stints.size() >= 1 && acquire_stints[0] >= 8192 && acquire_stints[0] <= 8200,
           "band_search.restart_after_8192", $sformatf("first acquisition lasted %0d edges",
                                                       acquire_stints.size() ? acquire_stints[0] : -1));
    report(state_list() == "0 1 3 5 3 5 3 5 " && band_fail_edge > 0 && trace_status[5:2] == ACQUIRE,
           "band_search.third_timeout_band_fail",
           $sformatf("states %s, band_fail at edge %0d of %0d", state_list(), band_fail_edge, trace_total));
    stayed = 1'b1;
    repeat (9000) begin
      next_edge();
      read_status(value);
      stayed &= (value[5:2] == ACQUIRE) && value[6];
    end
    report(stayed, "band_search.band_fail_stays_in_acquire", $sformatf("status %h after 9000 more edges", value));
    read_register(ADDR_EVENTS, value);
    report(value[4:3] == 2'd3, "band_search.restart_count_event", $sformatf("events %h", value));

    // Restart clears band_fail and the restart count
    write_register(ADDR_CONTROL, SKIP_TRIM_ICP | RESTART);
    next_edge();
    read_status(value);
    report(value[5:2] == BIAS_WAIT && value[7:6] == 2'b00, "registers.restart_clears_fails",
           $sformatf("status %h after restart", value));
    read_register(ADDR_CONTROL, value);
    report(value[6:0] == SKIP_TRIM_ICP[6:0], "registers.restart_reads_0", $sformatf("control %h", value));
    trace_clear();
    trace_states.push_back(BIAS_WAIT);
    trace_run(4'hf, 256 + 2896 + 8192 + 1500);
    report(state_list() == "1 3 5 3 " && band_fail_edge < 0, "registers.restart_clears_restart_count",
           $sformatf("states %s, band_fail at edge %0d", state_list(), band_fail_edge));

    // Icp calibration over Kvco and the counter's start phase
    icp_sweep(100e6);
    icp_sweep(120e6);
    icp_sweep(150e6);
    icp_sweep(180e6);
    icp_sweep(220e6);
    icp_run(80e6, 0.0, code, fail);
    report(code == 5'd31 && !fail, "icp_calibration.clamp_at_31", $sformatf("icp %0d at 80 MHz/V", code));
    icp_run(400e6, 0.0, code, fail);
    report(code == 5'd8 && !fail, "icp_calibration.clamp_at_8", $sformatf("icp %0d at 400 MHz/V", code));
    icp_run(0.0, 0.0, code, fail);
    report(fail === 1'b1, "icp_calibration.flat_vco_band_fail", "band_fail low with Kvco 0");
    icp_run(-150e6, 0.0, code, fail);
    report(fail === 1'b1, "icp_calibration.falling_vco_band_fail", "band_fail low with Kvco -150 MHz/V");

    finish_bench();
  end

endmodule
