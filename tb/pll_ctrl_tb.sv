// Self-checking testbench for pll_ctrl acquisition, lock detect and tap PRBS

`timescale 1ns / 1ps

module pll_ctrl_tb;

  localparam real       PERIOD    = 10.0;
  localparam logic [6:0] SEED     = 7'h5b;
  localparam int        LOCK_EDGE = 66;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       win = 1'b0;
  logic       warm_start = 1'b0;
  logic [2:0] sel;
  logic       rnd_en;
  logic       lock;

  int passed = 0;
  int failed = 0;

  pll_ctrl #(.LFSR_SEED(SEED)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .win       (win),
    .warm_start(warm_start),
    .sel       (sel),
    .rnd_en    (rnd_en),
    .lock      (lock)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t ps", name, $time);
    end
  endtask

  // Inputs change on the falling edge, half a period clear of the sampling edge
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic drive_win(input logic value);
    @(negedge clk);
    win = value;
  endtask

  task automatic reset_dut(input logic warm, input logic win_level);
    @(negedge clk);
    rst_n = 1'b0;
    warm_start = warm;
    win = win_level;
    repeat (3) next_edge();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Edges from now until lock is seen high, or limit + 1 if it never is
  task automatic edges_to_lock(input int limit, output int edges);
    edges = 0;
    while (edges <= limit) begin
      next_edge();
      edges++;
      if (lock)
        return;
    end
  endtask

  // Win low for one cycle, sampled by the next rising edge
  task automatic single_miss();
    drive_win(1'b0);
    drive_win(1'b1);
  endtask

  // Bring the loop into lock from a clean acquisition
  task automatic enter_lock();
    int edges;
    reset_dut(1'b1, 1'b1);
    edges_to_lock(200, edges);
  endtask

  // Misses spaced by a fixed number of cycles, the rest with win high
  task automatic miss_pattern(input int misses, input int spacing);
    for (int index = 0; index < misses; index++) begin
      drive_win(1'b0);
      drive_win(1'b1);
      repeat (spacing - 2) drive_win(1'b1);
    end
  endtask

  initial begin
    int edges;
    int counts [8];
    logic [2:0] sequence_sel [254];
    logic [6:0] states [127];
    bit pairs [64];
    int pair_total;
    bit distinct;
    bit locked_throughout;
    bit sel_steady;
    logic [2:0] first_sel;

    // Reset values
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset values before the first edge");
    reset_dut(1'b0, 1'b0);
    next_edge();
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset values after release");

    // Warm start with win high from reset
    reset_dut(1'b1, 1'b1);
    edges_to_lock(200, edges);
    check(edges == LOCK_EDGE, $sformatf("warm start locks on edge %0d after release (got %0d)", LOCK_EDGE, edges));
    check(rnd_en === 1'b1, "rnd_en asserted with lock");

    // Win rising in acquisition
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    edges_to_lock(200, edges);
    check(edges == LOCK_EDGE, $sformatf("lock %0d edges after win rises (got %0d)", LOCK_EDGE, edges));
    check(rnd_en === 1'b1, "rnd_en follows lock");

    // One miss restarts the count
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    repeat (29) drive_win(1'b1);
    single_miss();
    edges_to_lock(300, edges);
    check(edges == LOCK_EDGE, $sformatf("miss after 30 hits restarts the count (got %0d)", edges));

    // The last miss before lock is the costliest, so it goes in as its own case
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    repeat (62) drive_win(1'b1);
    check(lock === 1'b0, "no lock before the 64th hit");
    single_miss();
    edges_to_lock(300, edges);
    check(edges == LOCK_EDGE, $sformatf("miss in place of the 64th hit restarts the count (got %0d)", edges));

    // LFSR sequence in lock
    enter_lock();
    check(lock === 1'b1, "lock before the PRBS case");
    locked_throughout = 1'b1;
    foreach (counts[value]) counts[value] = 0;
    for (int cycle = 0; cycle < 254; cycle++) begin
      sequence_sel[cycle] = sel;
      if (cycle < 127) begin
        counts[sel]++;
        states[cycle] = dut.lfsr;
      end
      locked_throughout &= lock & rnd_en;
      next_edge();
    end
    check(locked_throughout, "lock and rnd_en held with win high");
    check(counts[0] == 15, $sformatf("sel 0 appears 15 times in 127 (got %0d)", counts[0]));
    for (int value = 1; value < 8; value++)
      check(counts[value] == 16, $sformatf("sel %0d appears 16 times in 127 (got %0d)", value, counts[value]));
    for (int cycle = 0; cycle < 127; cycle++)
      if (sequence_sel[cycle] !== sequence_sel[cycle + 127])
        check(1'b0, $sformatf("sel repeats after 127 cycles (cycle %0d)", cycle));
    check(1'b1, "sel period check ran");
    foreach (pairs[index]) pairs[index] = 1'b0;
    for (int cycle = 0; cycle < 127; cycle++)
      pairs[{sequence_sel[cycle], sequence_sel[cycle + 1]}] = 1'b1;
    pair_total = 0;
    foreach (pairs[index]) pair_total += int'(pairs[index]);
    check(pair_total == 64, $sformatf("all 64 pairs of successive sel values occur (got %0d)", pair_total));
    distinct = 1'b1;
    for (int first = 0; first < 127; first++) begin
      if (states[first] == 7'd0)
        distinct = 1'b0;
      for (int second = first + 1; second < 127; second++)
        if (states[first] == states[second])
          distinct = 1'b0;
    end
    check(distinct, "LFSR visits 127 distinct nonzero states");

    // Three misses in 16 cycles keep lock
    enter_lock();
    miss_pattern(3, 5);
    repeat (20) drive_win(1'b1);
    next_edge();
    check(lock === 1'b1 && rnd_en === 1'b1, "3 misses in 16 cycles keep lock");

    // Four misses spread over 17 cycles keep lock
    enter_lock();
    miss_pattern(3, 5);
    drive_win(1'b1);
    single_miss();
    repeat (20) drive_win(1'b1);
    next_edge();
    check(lock === 1'b1, "4 misses over 17 cycles keep lock");

    // Misses every 6 cycles never put 4 in a window
    enter_lock();
    miss_pattern(20, 6);
    next_edge();
    check(lock === 1'b1, "misses every 6 cycles keep lock");

    // Four misses in 16 cycles drop lock
    enter_lock();
    miss_pattern(3, 5);
    single_miss();
    next_edge();
    check(lock === 1'b1, "lock held until the 4th miss is synchronised");
    next_edge();
    check(lock === 1'b0 && rnd_en === 1'b0, "4 misses in 16 cycles drop lock and rnd_en");
    check(dut.state == dut.ACQUIRE, "loss of lock returns to acquisition");
    edges_to_lock(200, edges);
    check(edges == LOCK_EDGE - 2, $sformatf("relock takes 64 fresh hits (got %0d edges)", edges));

    // Four consecutive misses drop lock
    enter_lock();
    repeat (4) drive_win(1'b0);
    drive_win(1'b1);
    repeat (2) next_edge();
    check(lock === 1'b0, "4 consecutive misses drop lock");

    // Asynchronous reset in lock
    enter_lock();
    #2;
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset in lock clears outputs without a clock edge");

    // Idle without warm start
    reset_dut(1'b0, 1'b1);
    first_sel = sel;
    sel_steady = 1'b1;
    edges = 0;
    repeat (300) begin
      next_edge();
      if (lock !== 1'b0 || rnd_en !== 1'b0)
        edges++;
      sel_steady &= (sel === first_sel);
    end
    check(edges == 0, "warm_start low keeps lock and rnd_en low");
    check(sel_steady, "warm_start low keeps sel still");
    check(dut.state == dut.IDLE, "warm_start low stays in idle");

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #2ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
