// pll_ctrl line trim before band search and trim tracking in lock

`timescale 1ns / 1fs

module pll_ctrl_trim_tb;

  `include "pll_ctrl_env.svh"

  localparam logic [7:0] SKIP_BAND_ICP = CONTROL_RESET | BAND_OVERRIDE | ICP_OVERRIDE;

  int code_moves;
  int code_wrong_steps;
  int shortest_gap;
  int first_move;
  int lowest_code;
  int highest_code;

  // Trim alone, ending on the first edge of acquisition
  task automatic trim_case(input string name, input int line_crossover, input bit flips,
                           input int expected_low, input int expected_high, input bit expected_fail);
    int steps;
    crossover = line_crossover;
    bb_driven = 1'b0;
    bb_flips = flips;
    start_run(0.0, SKIP_BAND_ICP, ACQUIRE, 4000);
    bb_flips = 1'b0;
    steps = entry_code > 64 ? entry_code - 64 : 64 - entry_code;
    report(trace_states[$] == ACQUIRE && entry_code >= expected_low && entry_code <= expected_high
           && (trim_fail_edge > 0) == expected_fail && trim_mode_wrong == 0 && trace_edges[TRIM] > 0
           && trace_edges[TRIM] >= 16 * steps && trace_edges[TRIM] <= 16 * (steps + 2) + 16,
           name, $sformatf("code %0d (expected %0d to %0d), trim_fail %0d, %0d edges in trim, %0d with trim_mode unlike the state, states %s",
                           entry_code, expected_low, expected_high, trim_fail_edge > 0, trace_edges[TRIM],
                           trim_mode_wrong, state_list()));
  endtask

  // Watch the line code for a number of edges with the sequencer held in one state
  task automatic watch_code(input int edges, input logic [3:0] state);
    int previous;
    int last_move;
    logic [3:0] current;
    code_moves = 0;
    code_wrong_steps = 0;
    shortest_gap = 1 << 30;
    first_move = -1;
    last_move = -1;
    previous = line_code();
    lowest_code = previous;
    highest_code = previous;
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      next_edge();
      read_state(current);
      if (current != state)
        code_wrong_steps++;
      if (line_code() != previous) begin
        if (line_code() - previous != 1 && previous - line_code() != 1)
          code_wrong_steps++;
        code_moves += line_code() - previous;
        if (first_move < 0)
          first_move = edge_index;
        else if (edge_index - last_move < shortest_gap)
          shortest_gap = edge_index - last_move;
        last_move = edge_index;
        previous = line_code();
      end
      if (line_code() < lowest_code)
        lowest_code = line_code();
      if (line_code() > highest_code)
        highest_code = line_code();
    end
  endtask

  // Trim, then lock with balanced noise on bb from the start of acquisition
  task automatic lock_with_noise(input int line_crossover);
    int edges;
    crossover = line_crossover;
    bb_driven = 1'b0;
    start_run(0.0, SKIP_BAND_ICP, ACQUIRE, 4000);
    bb_noise = 1'b1;
    bb_driven = 1'b1;
    wait_lock(200, edges);
  endtask

  initial begin
    int start_code;
    int edges;

    bench_name = "pll_ctrl_trim_tb";
    set_bands(TARGET_HZ - 4 * 70e6, 70e6);
    override_codes = {5'd20, 3'd4};

    // Crossing above and below the middle code, at it, and near each end
    trim_case("line_trim.crossover_above_middle", 80, 1'b0, 79, 80, 1'b0);
    trim_case("line_trim.crossover_below_middle", 50, 1'b0, 49, 50, 1'b0);
    trim_case("line_trim.crossover_at_64", 64, 1'b0, 63, 64, 1'b0);
    trim_case("line_trim.crossover_at_65", 65, 1'b0, 64, 65, 1'b0);
    trim_case("line_trim.crossover_near_top", 125, 1'b0, 124, 125, 1'b0);
    trim_case("line_trim.crossover_near_bottom", 3, 1'b0, 2, 3, 1'b0);
    trim_case("line_trim.majority_over_flipped_answers", 80, 1'b1, 79, 80, 1'b0);
    trim_case("line_trim.majority_over_flipped_answers_below", 40, 1'b1, 39, 40, 1'b0);

    // A sampler that never changes sign ends at the end code with trim_fail
    trim_case("line_trim.always_long_ends_at_127", 1000, 1'b0, 127, 127, 1'b1);
    trim_case("line_trim.always_short_ends_at_0", -1000, 1'b0, 0, 0, 1'b1);

    // After trim_fail the sequencer goes on to band search with the end code
    crossover = 1000;
    start_run(0.0, CONTROL_RESET | ICP_OVERRIDE, ACQUIRE, 8000);
    report(state_list() == "0 1 2 3 5 " && entry_code == 127 && trim_fail_edge > 0 && trace_status[7] === 1'b1,
           "line_trim.fail_goes_on_to_band_search",
           $sformatf("states %s, code %0d, trim_fail at edge %0d", state_list(), entry_code, trim_fail_edge));

    // Tracking in lock
    lock_with_noise(70);
    start_code = line_code();
    report(lock === 1'b1 && (start_code == 69 || start_code == 70), "trim_tracking.locked_after_trim",
           $sformatf("lock %b, code %0d", lock, start_code));
    watch_code(1024, LOCKED);
    report(code_moves == 0 && lowest_code == start_code && highest_code == start_code && code_wrong_steps == 0,
           "trim_tracking.balanced_noise_holds_code",
           $sformatf("code went %0d to %0d over 1024 edges", lowest_code, highest_code));

    end_noise(1'b1);
    for (int burst = 0; burst < 8; burst++) begin
      bb_drive = 1'b1;
      repeat (10) @(negedge clk);
      bb_drive = 1'b0;
      repeat (10) @(negedge clk);
    end
    report(line_code() == start_code, "trim_tracking.short_answers_hold_code",
           $sformatf("code %0d after 10-cycle answers, from %0d", line_code(), start_code));

    drive_bb(1'b1);
    watch_code(200, LOCKED);
    report(code_moves >= 11 && code_moves <= 13 && code_wrong_steps == 0 && shortest_gap >= 16,
           "trim_tracking.sustained_long_moves_up",
           $sformatf("%0d codes in 200 edges, shortest gap %0d, %0d bad steps", code_moves, shortest_gap, code_wrong_steps));

    drive_bb(1'b0);
    watch_code(200, LOCKED);
    report(code_moves <= -10 && code_moves >= -13 && code_wrong_steps == 0 && shortest_gap >= 16,
           "trim_tracking.sustained_short_moves_down",
           $sformatf("%0d codes in 200 edges, shortest gap %0d, %0d bad steps", code_moves, shortest_gap, code_wrong_steps));

    write_register(ADDR_CONTROL, SKIP_BAND_ICP & ~TRACK_EN);
    drive_bb(1'b1);
    watch_code(100, LOCKED);
    report(code_moves == 0 && lowest_code == highest_code, "trim_tracking.held_without_track_en",
           $sformatf("code went %0d to %0d", lowest_code, highest_code));
    write_register(ADDR_CONTROL, SKIP_BAND_ICP);

    // A sum built before a loss of lock is cleared on the next entry to lock
    watch_code(40, LOCKED);
    repeat (10) next_edge();
    drive_win(1'b0);
    repeat (6) drive_win(1'b0);
    wait_state(ACQUIRE, 20, edges);
    watch_code(40, ACQUIRE);
    report(code_moves == 0 && lowest_code == highest_code && code_wrong_steps == 0, "trim_tracking.held_in_acquire",
           $sformatf("code went %0d to %0d in acquisition, %0d edges not in acquisition", lowest_code, highest_code,
                     code_wrong_steps));
    win_driven = 1'b0;
    wait_lock(200, edges);
    watch_code(40, LOCKED);
    report(lock === 1'b1 && first_move >= 14 && first_move <= 22 && code_moves == 2,
           "trim_tracking.sum_cleared_on_relock",
           $sformatf("first move %0d edges after relock, %0d codes in 40 edges", first_move, code_moves));

    // The code stops at each end
    lock_with_noise(125);
    drive_bb(1'b1);
    watch_code(200, LOCKED);
    report(line_code() == 127 && highest_code == 127 && lowest_code >= 120 && code_wrong_steps == 0,
           "trim_tracking.stops_at_127",
           $sformatf("code %0d, went %0d to %0d, %0d bad steps", line_code(), lowest_code, highest_code, code_wrong_steps));

    lock_with_noise(3);
    drive_bb(1'b0);
    watch_code(200, LOCKED);
    report(line_code() == 0 && lowest_code == 0 && highest_code <= 8 && code_wrong_steps == 0,
           "trim_tracking.stops_at_0",
           $sformatf("code %0d, went %0d to %0d, %0d bad steps", line_code(), lowest_code, highest_code, code_wrong_steps));

    finish_bench();
  end

endmodule
