// pll_ctrl lock and loss of lock, warm start, tap PRBS and the register port

`timescale 1ns / 1fs

module pll_ctrl_lock_tb;

  `include "pll_ctrl_env.svh"

  localparam int SYNC_EDGES = 2;
  localparam int WARM_COUNT = 16;

  // Warm start from reset with win at a level; the pin stays high
  task automatic warm_reset(input logic win_level);
    warm_start = 1'b1;
    win_driven = 1'b1;
    win_drive = win_level;
    reset_dut();
  endtask

  // Edges from now until lock and rnd_en are both high
  task automatic wait_randomizer(input int limit, output int edges);
    edges = 0;
    while (edges <= limit) begin
      next_edge();
      edges++;
      if (lock === 1'b1 && rnd_en === 1'b1)
        return;
    end
  endtask

  task automatic single_miss();
    drive_win(1'b0);
    drive_win(1'b1);
  endtask

  task automatic miss_pattern(input int misses, input int spacing);
    for (int index = 0; index < misses; index++) begin
      single_miss();
      repeat (spacing - 2) drive_win(1'b1);
    end
  endtask

  // Lock and rnd_en held high over a number of edges
  task automatic held_locked(input int edges, output bit held);
    held = 1'b1;
    repeat (edges) begin
      next_edge();
      held &= (lock === 1'b1) && (rnd_en === 1'b1);
    end
  endtask

  task automatic warm_lock();
    int edges;
    warm_reset(1'b1);
    wait_lock(100, edges);
  endtask

  // Sel from the edge that shows lock, for a number of edges
  logic [2:0] recorded [254];

  task automatic record_sel(input int count);
    for (int index = 0; index < count; index++) begin
      recorded[index] = sel;
      next_edge();
    end
  endtask

  // Loss of lock with win low, then relock on the lock count with win high
  task automatic relock();
    int edges;
    repeat (6) drive_win(1'b0);
    repeat (SYNC_EDGES + 2) next_edge();
    drive_win(1'b1);
    wait_lock(300, edges);
  endtask

  task automatic lost_pulses(input int count);
    repeat (count) begin
      @(negedge clk);
      lost = 1'b1;
      @(negedge clk);
      lost = 1'b0;
      repeat (2) @(negedge clk);
    end
    repeat (SYNC_EDGES + 2) next_edge();
  endtask

  initial begin
    logic [7:0] value;
    logic [7:0] values [8];
    logic [3:0] state;
    logic [2:0] first_run [254];
    logic [2:0] second_run [254];
    logic [2:0] other_run [254];
    logic [2:0] first_sel;
    int         counts [8];
    int         edges;
    int         rise_edge;
    bit         ok;
    bit         held;

    bench_name = "pll_ctrl_lock_tb";
    set_bands(TARGET_HZ - 4 * 70e6, 70e6);
    crossover = 70;

    // Reset values, read with reset held
    rst_n = 1'b0;
    #(PERIOD * 3);
    foreach (values[address])
      read_register(3'(address), values[address]);
    report(values[0] == 8'h00 && values[1] == 8'd64 && values[2] == CONTROL_RESET && values[3] == {5'd20, 3'd4}
           && values[4] == 8'd64 && values[5] == 8'h5b && values[6] == 8'h00 && values[7] == 8'h00,
           "registers.reset_values",
           $sformatf("read %h %h %h %h %h %h %h %h", values[0], values[1], values[2], values[3], values[4],
                     values[5], values[6], values[7]));
    report(band == 3'd4 && icp == 5'd20 && line_code() == 64 && force_level == FORCE_OFF && trim_mode == 1'b0
           && rnd_en == 1'b0 && lock == 1'b0 && !$isunknown(sel), "registers.reset_outputs",
           $sformatf("band %0d icp %0d code %0d force %b trim_mode %b rnd_en %b lock %b sel %b",
                     band, icp, line_code(), force_level, trim_mode, rnd_en, lock, sel));

    // Read and write in bias wait
    reset_dut();
    repeat (4) next_edge();
    read_state(state);
    report(state == BIAS_WAIT, "registers.cold_start_enters_bias_wait", $sformatf("state %0d", state));
    write_register(ADDR_LOCK_COUNT, 8'ha5);
    read_register(ADDR_LOCK_COUNT, values[0]);
    write_register(ADDR_LOCK_COUNT, 8'h00);
    read_register(ADDR_LOCK_COUNT, values[1]);
    report(values[0] == 8'ha5 && values[1] == 8'h00, "registers.lock_count_read_write",
           $sformatf("read %h and %h", values[0], values[1]));
    write_register(ADDR_CONTROL, 8'h3f);
    read_register(ADDR_CONTROL, values[0]);
    write_register(ADDR_CONTROL, 8'h00);
    read_register(ADDR_CONTROL, values[1]);
    report(values[0][6:0] == 7'h3f && values[1][6:0] == 7'h00, "registers.control_read_write",
           $sformatf("read %h and %h", values[0], values[1]));
    write_register(ADDR_SEED, 8'h2a);
    read_register(ADDR_SEED, values[0]);
    write_register(ADDR_SEED, 8'h00);
    read_register(ADDR_SEED, values[1]);
    write_register(ADDR_SEED, 8'hff);
    read_register(ADDR_SEED, values[2]);
    report(values[0][6:0] == 7'h2a && values[1][6:0] == 7'h01 && values[2][6:0] == 7'h7f, "registers.seed_read_write",
           $sformatf("read %h, %h for a written 0, %h", values[0], values[1], values[2]));
    write_register(ADDR_STATUS, 8'hff);
    read_status(value);
    report(value == {2'b00, BIAS_WAIT, 2'b00}, "registers.status_ignores_writes", $sformatf("status %h", value));

    // A restart goes back to bias wait, with the warm_start bit set too
    write_register(ADDR_CONTROL, CONTROL_RESET | WARM_START | RESTART);
    next_edge();
    read_state(state);
    report(state == BIAS_WAIT, "registers.restart_with_warm_bit_to_bias_wait",
           $sformatf("state %0d after a restart written with warm_start set", state));
    repeat (260) next_edge();
    read_state(state);
    read_register(ADDR_LOCK_COUNT, value);
    report(state == ACQUIRE && value == 8'd16, "registers.warm_bit_acquires_after_bias_wait",
           $sformatf("state %0d, lock count %0d after the bias wait", state, value));

    // Overrides skip their calibration
    warm_start = 1'b0;
    win_driven = 1'b0;
    override_codes = {5'd17, 3'd6};
    start_run(0.0, CONTROL_RESET | BAND_OVERRIDE, ACQUIRE, 12000);
    read_register(ADDR_CODES, value);
    report(state_list() == "0 1 2 4 5 " && entry_band == 3'd6 && entry_icp == 5'd20 && value == {5'd20, 3'd6},
           "registers.band_override_skips_search",
           $sformatf("states %s, band %0d, icp %0d, codes read %h", state_list(), entry_band, entry_icp, value));
    override_codes = {5'd17, 3'd2};
    start_run(0.0, CONTROL_RESET | ICP_OVERRIDE, ACQUIRE, 12000);
    read_register(ADDR_CODES, value);
    report(state_list() == "0 1 2 3 5 " && entry_band == 3'd4 && entry_icp == 5'd17 && value == {5'd17, 3'd4},
           "registers.icp_override_skips_calibration",
           $sformatf("states %s, band %0d, icp %0d, codes read %h", state_list(), entry_band, entry_icp, value));
    override_trim = 8'd21;
    override_codes = {5'd20, 3'd4};
    start_run(0.0, CONTROL_RESET | TRIM_OVERRIDE | BAND_OVERRIDE | ICP_OVERRIDE, ACQUIRE, 12000);
    read_register(ADDR_TRIM, value);
    report(state_list() == "0 1 5 " && entry_code == 21 && value == 8'd21 && trim_mode_wrong == 0,
           "registers.trim_override_skips_trim",
           $sformatf("states %s, code %0d, trim read %h", state_list(), entry_code, value));
    drive_bb(1'b1);
    wait_lock(200, edges);
    ok = 1'b1;
    repeat (100) begin
      next_edge();
      ok &= (line_code() == 21) && (lock === 1'b1);
    end
    report(ok, "registers.trim_override_stops_tracking", $sformatf("code %0d, lock %b", line_code(), lock));
    bb_driven = 1'b0;

    // Warm start
    warm_reset(1'b1);
    next_edge();
    read_status(value);
    read_register(ADDR_LOCK_COUNT, values[0]);
    report(value[5:2] == ACQUIRE && values[0] == 8'(WARM_COUNT) && band == 3'd4 && icp == 5'd20 && line_code() == 64
           && force_level == FORCE_OFF && trim_mode == 1'b0, "lock.warm_start_acquires_at_once",
           $sformatf("state %0d, lock_count %0d, band %0d, icp %0d, code %0d", value[5:2], values[0], band, icp,
                     line_code()));
    warm_reset(1'b1);
    wait_randomizer(100, edges);
    report(edges == WARM_COUNT + SYNC_EDGES, "lock.warm_start_lock_on_edge_18",
           $sformatf("lock and rnd_en on edge %0d after release", edges));

    // A write on the warm-start edge wins over the load of 16
    @(negedge clk);
    rst_n = 1'b0;
    warm_start = 1'b1;
    win_drive = 1'b1;
    addr = ADDR_LOCK_COUNT;
    wdata = 8'd40;
    we = 1'b1;
    repeat (3) next_edge();
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    we = 1'b0;
    addr = ADDR_STATUS;
    read_register(ADDR_LOCK_COUNT, value);
    wait_randomizer(100, edges);
    report(value == 8'd40 && edges == 40 + SYNC_EDGES - 1, "lock.warm_start_write_wins",
           $sformatf("lock_count %0d, lock %0d edges after the write", value, edges));

    // Lock count and misses in acquisition
    warm_reset(1'b0);
    write_register(ADDR_LOCK_COUNT, 8'd40);
    repeat (4) next_edge();
    drive_win(1'b1);
    wait_lock(200, edges);
    report(edges >= 40 + 1 && edges <= 40 + SYNC_EDGES + 1, "lock.lock_count_40", $sformatf("lock %0d edges after win rose", edges));
    relock();
    drive_win(1'b0);
    repeat (SYNC_EDGES + 2) drive_win(1'b0);
    drive_win(1'b1);
    repeat (29) drive_win(1'b1);
    single_miss();
    wait_lock(200, edges);
    report(edges >= 40 && edges <= 40 + SYNC_EDGES, "lock.miss_restarts_count",
           $sformatf("lock %0d edges after the miss (40 hits wanted)", edges));
    relock();
    repeat (6) drive_win(1'b0);
    drive_win(1'b1);
    repeat (38) drive_win(1'b1);
    single_miss();
    wait_lock(200, edges);
    report(edges >= 40 && edges <= 40 + SYNC_EDGES, "lock.miss_in_place_of_last_hit",
           $sformatf("lock %0d edges after the miss (40 hits wanted)", edges));

    warm_reset(1'b0);
    write_register(ADDR_LOCK_COUNT, 8'd0);
    repeat (20) drive_win(1'b0);
    ok = (lock === 1'b0);
    drive_win(1'b1);
    wait_lock(50, edges);
    report(ok && edges >= 1 && edges <= SYNC_EDGES + 2, "lock.count_0_acts_as_1",
           $sformatf("lock with win low %b, lock %0d edges after win rose", !ok, edges));

    // Loss of lock
    warm_lock();
    miss_pattern(3, 5);
    held_locked(30, held);
    report(held, "lock.three_misses_in_16_keep", "lock or rnd_en dropped");
    warm_lock();
    miss_pattern(3, 5);
    drive_win(1'b1);
    single_miss();
    held_locked(30, held);
    report(held, "lock.four_misses_over_17_keep", "lock or rnd_en dropped");
    warm_lock();
    miss_pattern(20, 6);
    held_locked(10, held);
    report(held, "lock.misses_every_6_keep", "lock or rnd_en dropped");

    warm_lock();
    write_register(ADDR_EVENTS, 8'hff);
    miss_pattern(3, 5);
    single_miss();
    repeat (SYNC_EDGES + 1) next_edge();
    read_status(value);
    read_register(ADDR_EVENTS, values[0]);
    report(lock === 1'b0 && rnd_en === 1'b0 && value[5:2] == ACQUIRE && values[0][2] === 1'b1,
           "lock.four_misses_in_16_drop",
           $sformatf("lock %b rnd_en %b state %0d events %h", lock, rnd_en, value[5:2], values[0]));
    first_sel = sel;
    ok = 1'b1;
    repeat (WARM_COUNT - 4) begin
      next_edge();
      ok &= (sel === first_sel) && (rnd_en === 1'b0);
    end
    report(ok, "lock.sel_still_in_acquire", "sel moved or rnd_en rose in acquisition");
    wait_randomizer(20, edges);
    report(lock === 1'b1 && rnd_en === 1'b1, "lock.relock_after_loss",
           $sformatf("lock %b rnd_en %b, %0d edges after the loss (16 hits)", lock, rnd_en, edges + WARM_COUNT - 4));

    warm_lock();
    repeat (4) drive_win(1'b0);
    drive_win(1'b1);
    repeat (SYNC_EDGES) next_edge();
    report(lock === 1'b0, "lock.four_consecutive_misses_drop", $sformatf("lock %b", lock));

    // Early divider in lock
    warm_lock();
    held_locked(10, held);
    write_register(ADDR_EVENTS, 8'hff);
    @(negedge clk);
    early = 1'b1;
    @(negedge clk);
    early = 1'b0;
    edges = 0;
    while (rnd_en === 1'b1 && edges < 10) begin
      next_edge();
      edges++;
    end
    read_status(value);
    read_register(ADDR_EVENTS, values[0]);
    report(rnd_en === 1'b0 && edges <= SYNC_EDGES + 1 && lock === 1'b1 && value[5:2] == LOCKED && values[0][1] === 1'b1,
           "lock.early_drops_rnd_en",
           $sformatf("rnd_en low %0d edges after the early cycle, lock %b, state %0d, events %h", edges, lock,
                     value[5:2], values[0]));
    ok = 1'b1;
    repeat (50) begin
      next_edge();
      ok &= (rnd_en === 1'b0) && (lock === 1'b1);
    end
    report(ok, "lock.early_holds_rnd_en_low", "rnd_en rose or lock dropped after the early cycle");
    relock();
    report(lock === 1'b1 && rnd_en === 1'b1, "lock.rnd_en_back_on_relock", $sformatf("lock %b rnd_en %b", lock, rnd_en));

    write_register(ADDR_CONTROL, CONTROL_RESET & ~RND_ALLOW);
    relock();
    held = 1'b1;
    repeat (20) begin
      next_edge();
      held &= (lock === 1'b1) && (rnd_en === 1'b0);
    end
    report(held, "lock.rnd_allow_clear_keeps_bypass", $sformatf("lock %b rnd_en %b", lock, rnd_en));
    write_register(ADDR_CONTROL, CONTROL_RESET);

    // Seed loaded on every entry to lock
    warm_lock();
    record_sel(254);
    foreach (first_run[index])
      first_run[index] = recorded[index];
    foreach (counts[index])
      counts[index] = 0;
    ok = 1'b1;
    for (int index = 0; index < 127; index++) begin
      counts[first_run[index]]++;
      ok &= (first_run[index] === first_run[index + 127]);
    end
    report(ok && counts[0] == 15 && counts[1] == 16 && counts[2] == 16 && counts[3] == 16 && counts[4] == 16
           && counts[5] == 16 && counts[6] == 16 && counts[7] == 16, "lock.prbs_period_127",
           $sformatf("period held %b, counts %0d %0d %0d %0d %0d %0d %0d %0d", ok, counts[0], counts[1], counts[2],
                     counts[3], counts[4], counts[5], counts[6], counts[7]));
    relock();
    record_sel(127);
    foreach (second_run[index])
      second_run[index] = recorded[index];
    ok = 1'b1;
    for (int index = 0; index < 127; index++)
      ok &= (second_run[index] === first_run[index]);
    report(ok, "registers.seed_loaded_on_lock_entry", "sel sequence after relock differs from the first");
    write_register(ADDR_SEED, 8'h11);
    relock();
    record_sel(127);
    foreach (other_run[index])
      other_run[index] = recorded[index];
    ok = 1'b0;
    for (int index = 0; index < 127; index++)
      ok |= (other_run[index] !== first_run[index]);
    report(ok, "registers.new_seed_new_sequence", "sel sequence unchanged by a new seed");
    write_register(ADDR_SEED, 8'h00);
    relock();
    record_sel(20);
    foreach (other_run[index])
      other_run[index] = recorded[index];
    ok = 1'b0;
    for (int index = 1; index < 20; index++)
      ok |= (other_run[index] !== other_run[0]);
    report(ok, "registers.seed_zero_runs", "sel stuck after a seed of 0");

    // Lost pulses, sticky events and write 1 to clear
    warm_lock();
    write_register(ADDR_EVENTS, 8'hff);
    write_register(ADDR_LOST_COUNT, 8'h00);
    lost_pulses(5);
    repeat (100) next_edge();
    read_register(ADDR_LOST_COUNT, values[0]);
    read_register(ADDR_EVENTS, values[1]);
    report(values[0] == 8'd5 && values[1][0] === 1'b1, "registers.lost_pulses_counted",
           $sformatf("lost_count %0d, events %h", values[0], values[1]));
    lost_pulses(300);
    read_register(ADDR_LOST_COUNT, values[0]);
    report(values[0] == 8'd255, "registers.lost_count_saturates", $sformatf("lost_count %0d after 305 pulses", values[0]));
    write_register(ADDR_LOST_COUNT, 8'h5a);
    read_register(ADDR_LOST_COUNT, values[0]);
    report(values[0] == 8'd0, "registers.lost_count_write_clears", $sformatf("lost_count %0d", values[0]));

    @(negedge clk);
    early = 1'b1;
    @(negedge clk);
    early = 1'b0;
    relock();
    repeat (4) drive_win(1'b0);
    drive_win(1'b1);
    repeat (SYNC_EDGES + 2) next_edge();
    read_register(ADDR_EVENTS, values[0]);
    write_register(ADDR_EVENTS, 8'h00);
    read_register(ADDR_EVENTS, values[1]);
    write_register(ADDR_EVENTS, 8'h02);
    read_register(ADDR_EVENTS, values[2]);
    write_register(ADDR_EVENTS, 8'h05);
    read_register(ADDR_EVENTS, values[3]);
    report(values[0][2:0] == 3'b111 && values[1][2:0] == 3'b111 && values[2][2:0] == 3'b101 && values[3][2:0] == 3'b000,
           "registers.events_write_one_clears",
           $sformatf("events %h, after 0 %h, after 02 %h, after 05 %h", values[0], values[1], values[2], values[3]));

    finish_bench();
  end

endmodule
