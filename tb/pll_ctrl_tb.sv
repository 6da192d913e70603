// Self-checking testbench for pll_ctrl acquisition, lock detect, registers and tap PRBS

`timescale 1ns / 1ps

module pll_ctrl_tb;

  localparam real        PERIOD      = 10.0;
  localparam logic [6:0] SEED        = 7'h5b;
  localparam int         SYNC_EDGES  = 2;
  localparam int         RESET_COUNT = 64;
  localparam int         WARM_COUNT  = 16;

  localparam logic [2:0] ADDR_STATUS     = 3'd0;
  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;

  // Control, codes {icp 20, band 4}, trim 64, seed, events and lost count
  localparam logic [63:0] REGISTER_RESET = {8'h00, 8'h00, 1'b0, SEED, 8'h40, 8'ha4, 8'h06, 8'h00, 8'h00};

  // Status reads as {trim_fail, band_fail, state, rnd_en, lock}
  localparam logic [7:0] STATUS_BIAS_WAIT = 8'h04;
  localparam logic [7:0] STATUS_ACQUIRE = 8'h14;
  localparam logic [7:0] STATUS_LOCKED  = 8'h1b;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       win = 1'b0;
  logic       warm_start = 1'b0;
  logic [2:0] addr = ADDR_STATUS;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [2:0] band;
  logic [4:0] icp;
  logic [5:0] trim;
  logic       coarse;
  logic [1:0] force_level;
  logic       trim_mode;
  logic [2:0] sel;
  logic       rnd_en;
  logic       lock;

  int passed = 0;
  int failed = 0;

  pll_ctrl #(.LFSR_SEED(SEED)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .div       (1'b0),
    .win       (win),
    .bb        (1'b0),
    .lost      (1'b0),
    .early     (1'b0),
    .warm_start(warm_start),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .band      (band),
    .icp       (icp),
    .trim      (trim),
    .coarse    (coarse),
    .\force    (force_level),
    .trim_mode (trim_mode),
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

  // Register write on the next rising edge, ending on the falling edge after it
  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  // rdata follows addr without a clock, so a read takes no edge
  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    addr = address;
    #1;
    value = rdata;
  endtask

  task automatic check_register(input logic [2:0] address, input logic [7:0] expected,
                                input string name);
    logic [7:0] value;
    read_register(address, value);
    check(value === expected, $sformatf("%s (read %0d at address %0d, expected %0d)",
                                        name, value, address, expected));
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

  // Lock and rnd_en first seen high exactly on the given edge from now
  task automatic expect_lock_on(input int expected, input string name);
    int edges;
    edges_to_lock(expected + 300, edges);
    check(edges == expected && rnd_en === 1'b1,
          $sformatf("%s: lock on edge %0d (got %0d)", name, expected, edges));
  endtask

  // Reset with warm start, win at win_level and a write of value held over the
  // release, so that the write meets the warm start on the first edge
  task automatic reset_with_write(input logic win_level, input logic [7:0] value);
    @(negedge clk);
    rst_n = 1'b0;
    warm_start = 1'b1;
    win = win_level;
    addr = ADDR_LOCK_COUNT;
    wdata = value;
    we = 1'b1;
    repeat (3) next_edge();
    check(rdata === 8'(RESET_COUNT), "write ignored while reset is held");
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    we = 1'b0;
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

  // Four misses in 16 cycles, ending on the edge where lock drops
  task automatic drop_lock();
    miss_pattern(3, 5);
    single_miss();
    repeat (2) next_edge();
  endtask

  // Win low long enough to clear the synchroniser and the hit count
  task automatic clear_hits();
    repeat (SYNC_EDGES + 2) drive_win(1'b0);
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
    bit reset_values_kept;
    logic [2:0] first_sel;
    logic [7:0] value;

    // Reset values
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset values before the first edge");
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "lock count before the first edge");
    reset_dut(1'b0, 1'b0);
    next_edge();
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset values after release");
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "lock count after release");
    check_register(ADDR_STATUS, STATUS_BIAS_WAIT, "status in bias wait");
    reset_values_kept = 1'b1;
    for (int address = 2; address < 8; address++) begin
      read_register(3'(address), value);
      reset_values_kept &= (value === REGISTER_RESET[8*address +: 8]);
    end
    check(reset_values_kept, "addresses 2 to 7 read their reset values");

    // Warm start with win high from reset
    reset_dut(1'b1, 1'b1);
    next_edge();
    check_register(ADDR_LOCK_COUNT, 8'(WARM_COUNT), "warm start loads the lock count");
    check_register(ADDR_STATUS, STATUS_ACQUIRE, "status in acquisition");
    expect_lock_on(WARM_COUNT + SYNC_EDGES - 1, "warm start from reset, 16th hit");
    check_register(ADDR_STATUS, STATUS_LOCKED, "status in lock");

    // Win rising in acquisition
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    expect_lock_on(WARM_COUNT + SYNC_EDGES, "win rising after warm start, 16th hit");

    // One miss restarts the count
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    repeat (9) drive_win(1'b1);
    single_miss();
    expect_lock_on(WARM_COUNT + SYNC_EDGES, "miss after 10 hits restarts the count");

    // The last miss before lock is the costliest, so it goes in as its own case
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    repeat (14) drive_win(1'b1);
    single_miss();
    expect_lock_on(WARM_COUNT + SYNC_EDGES, "miss in place of the 16th hit restarts the count");

    // Loss of lock, then relock on the warm-start count
    enter_lock();
    drop_lock();
    check(lock === 1'b0 && rnd_en === 1'b0, "4 misses in 16 cycles drop lock and rnd_en");
    check_register(ADDR_STATUS, STATUS_ACQUIRE, "status back in acquisition");
    expect_lock_on(WARM_COUNT, "relock takes 16 fresh hits");

    // Count of 64 written in lock, used on reacquisition
    enter_lock();
    write_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT));
    check(lock === 1'b1 && rnd_en === 1'b1, "write in lock keeps lock");
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "lock count reads back 64");
    drop_lock();
    check(lock === 1'b0, "written count: loss of lock");
    clear_hits();
    drive_win(1'b1);
    expect_lock_on(RESET_COUNT + SYNC_EDGES, "written count of 64, relock on the 64th hit");

    // Same, with a miss after 30 hits of the reacquisition
    drop_lock();
    clear_hits();
    drive_win(1'b1);
    repeat (29) drive_win(1'b1);
    single_miss();
    expect_lock_on(RESET_COUNT + SYNC_EDGES, "written count of 64, miss after 30 hits restarts the count");

    // Same, with the miss in place of the 64th hit
    drop_lock();
    clear_hits();
    drive_win(1'b1);
    repeat (62) drive_win(1'b1);
    single_miss();
    expect_lock_on(RESET_COUNT + SYNC_EDGES, "written count of 64, miss in place of the 64th hit");

    // A write on the warm-start edge wins over the load of 16
    reset_with_write(1'b1, 8'd40);
    check_register(ADDR_LOCK_COUNT, 8'd40, "write on the warm-start edge wins");
    expect_lock_on(40 + SYNC_EDGES - 1, "written count of 40 from reset, 40th hit");

    // A count of 0 acts as 1, never as lock without a hit
    reset_with_write(1'b0, 8'd0);
    check_register(ADDR_LOCK_COUNT, 8'd0, "lock count reads back 0");
    repeat (20) drive_win(1'b0);
    check(lock === 1'b0 && rnd_en === 1'b0, "count 0: no lock with win low");
    check_register(ADDR_STATUS, STATUS_ACQUIRE, "count 0: stays in acquisition with win low");
    drive_win(1'b1);
    expect_lock_on(1 + SYNC_EDGES, "count 0: lock on the first hit");
    repeat (4) drive_win(1'b0);
    repeat (SYNC_EDGES + 1) next_edge();
    check(lock === 1'b0, "count 0: loss of lock");
    repeat (20) drive_win(1'b0);
    check(lock === 1'b0, "count 0: no relock with win low");
    drive_win(1'b1);
    expect_lock_on(1 + SYNC_EDGES, "count 0: relock on the first hit");

    // A count below the hits so far locks on the next hit
    reset_dut(1'b1, 1'b0);
    repeat (5) next_edge();
    drive_win(1'b1);
    repeat (12) drive_win(1'b1);
    check(lock === 1'b0 && dut.hit_count == 8'd10, "10 hits before the count is lowered");
    write_register(ADDR_LOCK_COUNT, 8'd4);
    check(lock === 1'b0, "count lowered to 4: the write edge still counts against 16");
    next_edge();
    check(lock === 1'b1, "count lowered to 4 after 10 hits locks on the hit after the write");

    // Writes to the status and the other registers leave the count
    reset_dut(1'b0, 1'b0);
    write_register(ADDR_STATUS, 8'hff);
    for (int address = 2; address < 8; address++)
      write_register(3'(address), 8'h00);
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "writes elsewhere leave the lock count");
    check_register(ADDR_STATUS, STATUS_BIAS_WAIT, "status ignores writes");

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

    // Four misses in 16 cycles drop lock on the edge after the 4th is synchronised
    enter_lock();
    miss_pattern(3, 5);
    single_miss();
    next_edge();
    check(lock === 1'b1, "lock held until the 4th miss is synchronised");
    next_edge();
    check(lock === 1'b0 && rnd_en === 1'b0, "lock and rnd_en drop on the next edge");
    check(dut.state == dut.ACQUIRE, "loss of lock returns to acquisition");

    // Four consecutive misses drop lock
    enter_lock();
    repeat (4) drive_win(1'b0);
    drive_win(1'b1);
    repeat (2) next_edge();
    check(lock === 1'b0, "4 consecutive misses drop lock");

    // Asynchronous reset in lock
    enter_lock();
    write_register(ADDR_LOCK_COUNT, 8'd200);
    #2;
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0 && rnd_en === 1'b0 && sel === SEED[2:0], "reset in lock clears outputs without a clock edge");
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "reset in lock restores the lock count without a clock edge");

    // Without warm start the sequencer waits 256 cycles for the bias, then trims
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
    check(dut.state == dut.TRIM, "warm_start low goes through bias wait into trim");
    check_register(ADDR_LOCK_COUNT, 8'(RESET_COUNT), "warm_start low keeps the reset lock count");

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
