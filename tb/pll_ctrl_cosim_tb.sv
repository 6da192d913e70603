// Self-checking testbench for the d_cosim wrapper, with and without the bench write

`timescale 1ns / 1ps

module pll_ctrl_cosim_tb;

  localparam real PERIOD     = 10.0;
  localparam int  SYNC_EDGES = 2;
  localparam int  WARM_COUNT = 16;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       win = 1'b0;
  logic       warm_start = 1'b0;
  wire  [3:0] inputs = {clk, rst_n, win, warm_start};
  wire  [4:0] plain_outputs;
  wire  [4:0] start_outputs;
  wire  [4:0] locked_outputs;

  int cases = 0;
  int failed = 0;

  pll_ctrl_cosim plain (
    .inputs (inputs),
    .outputs(plain_outputs)
  );

  pll_ctrl_cosim #(.BENCH_LOCK_COUNT(1)) start (
    .inputs (inputs),
    .outputs(start_outputs)
  );

  pll_ctrl_cosim #(.BENCH_LOCK_COUNT(1), .BENCH_START_LOCKED(1'b1)) locked (
    .inputs (inputs),
    .outputs(locked_outputs)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string name, input string detail);
    cases++;
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s at %0t ps", name, detail, $time);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic drive_win(input logic value);
    @(negedge clk);
    win = value;
  endtask

  task automatic reset_both(input logic win_level);
    @(negedge clk);
    rst_n = 1'b0;
    warm_start = 1'b1;
    win = win_level;
    repeat (3) next_edge();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Edge on which rnd_en (bit 1) and lock (bit 0) of a wrapper are first high
  task automatic edges_to_rnd_en(input int limit, output int start_edge, output int plain_edge);
    start_edge = 0;
    plain_edge = 0;
    for (int edge_index = 1; edge_index <= limit; edge_index++) begin
      next_edge();
      if (start_edge == 0 && start_outputs[1] === 1'b1 && start_outputs[0] === 1'b1)
        start_edge = edge_index;
      if (plain_edge == 0 && plain_outputs[1] === 1'b1 && plain_outputs[0] === 1'b1)
        plain_edge = edge_index;
    end
  endtask

  initial begin
    int start_edge;
    int plain_edge;
    bit order_kept;
    bit sel_moved;
    bit no_rewrite;
    logic [4:0] first_outputs;

    // Vector widths and the input order
    check($bits(start.inputs) == 4 && $bits(start.outputs) == 5, "cosim.vector_widths", "wrapper keeps 4 inputs and 5 outputs");
    rst_n = 1'b0;
    #1;
    check(start.controller.rst_n === 1'b0 && start.controller.warm_start === 1'b0 && start.controller.win === 1'b0,
          "cosim.input_order", "inputs[2:0] reach rst_n, win and warm_start");
    @(posedge clk);
    #0;
    check(start.controller.clk === 1'b1, "cosim.clock_input", "inputs[3] reaches clk");
    // Seed 5b gives sel 3, so sel[0] and sel[1] are the two high bits
    check(start_outputs === 5'b11000 && plain_outputs === 5'b11000,
          "cosim.reset_outputs", "outputs in reset are {sel[0], sel[1], sel[2], rnd_en, lock} with sel 3");

    // Warm start from reset with win high; the locked image walks to lock on its own burst
    reset_both(1'b1);
    check(locked_outputs[1:0] === 2'b00, "cosim.start_locked_released_unlocked", "BENCH_START_LOCKED: not locked at reset release");
    #2;
    check(locked_outputs[1:0] === 2'b11 && locked.controller.lock_count == 8'd1,
          "cosim.start_locked_before_first_edge", "BENCH_START_LOCKED: lock and rnd_en high 2 ns after release, before a reference edge");
    edges_to_rnd_en(40, start_edge, plain_edge);
    check(start_edge == 1 + SYNC_EDGES, "cosim.lock_count_1_from_reset",
          $sformatf("BENCH_LOCK_COUNT=1: rnd_en on the first hit, edge %0d after release (got %0d)",
                    1 + SYNC_EDGES, start_edge));
    check(plain_edge == WARM_COUNT + SYNC_EDGES, "cosim.warm_start_from_reset",
          $sformatf("no bench write: rnd_en on the 16th hit, edge %0d after release (got %0d)",
                    WARM_COUNT + SYNC_EDGES, plain_edge));
    check(start.controller.lock_count == 8'd1, "cosim.bench_write_wins", "bench write wins over the warm-start load");
    check(plain.controller.lock_count == 8'(WARM_COUNT), "cosim.warm_start_loads_16", "no bench write: warm start loads 16");

    // Output order in lock, with sel moving
    order_kept = 1'b1;
    sel_moved = 1'b0;
    no_rewrite = 1'b1;
    first_outputs = start_outputs;
    repeat (40) begin
      next_edge();
      order_kept &= (start_outputs === {start.controller.sel[0], start.controller.sel[1],
                                        start.controller.sel[2], start.controller.rnd_en,
                                        start.controller.lock});
      sel_moved |= (start_outputs[4:2] !== first_outputs[4:2]);
      no_rewrite &= (start.controller.we === 1'b0);
    end
    check(order_kept, "cosim.output_order", "outputs are {sel[0], sel[1], sel[2], rnd_en, lock}");
    check(sel_moved, "cosim.sel_moves", "sel moves in lock");
    check(locked_outputs[1:0] === 2'b11, "cosim.start_locked_holds", "BENCH_START_LOCKED: still locked 40 edges on");
    check(no_rewrite, "cosim.bench_write_once", "bench write happens once");

    // Win rising after the warm start
    reset_both(1'b0);
    repeat (5) next_edge();
    check(start_outputs[1:0] === 2'b00, "cosim.win_low_no_randomizer", "BENCH_LOCK_COUNT=1: no rnd_en with win low");
    drive_win(1'b1);
    edges_to_rnd_en(40, start_edge, plain_edge);
    check(start_edge == 1 + SYNC_EDGES, "cosim.lock_count_1_win_rising",
          $sformatf("BENCH_LOCK_COUNT=1: rnd_en one hit after win rises (got edge %0d)", start_edge));
    check(plain_edge == WARM_COUNT + SYNC_EDGES, "cosim.warm_start_win_rising",
          $sformatf("no bench write: rnd_en 16 hits after win rises (got edge %0d)", plain_edge));

    $display("pll_ctrl_cosim_tb: %0d cases, %0d failures", cases, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #1ms;
    $display("FAIL cosim.timeout: bench did not finish");
    $display("pll_ctrl_cosim_tb: %0d cases, %0d failures", cases + 1, failed + 1);
    $finish_and_return(1);
  end

endmodule
