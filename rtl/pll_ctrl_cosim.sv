// pll_ctrl as one input and one output vector for ngspice's d_cosim (ivlng)

`timescale 1ns / 1ps

// The Icarus shim hands vector bits to d_cosim most significant first, so the
// bit order here is the order of the nodes in the d_cosim instance.
//
// The register port stays idle unless BENCH_LOCK_COUNT is nonzero. Then the
// wrapper writes it to the lock-count register on the first clock edge after
// reset release, which wins over the warm start's load on the same edge, so a
// short transistor bench can have the randomizer on after one in-window cycle.
//
// BENCH_START_LOCKED (with a lock count of 1) goes one step further for the
// transistor run that starts in lock: right after reset release the wrapper
// gives the controller four clock pulses of its own, 0.4 ns apart, with win
// held high. The controller walks its normal path (warm start, synchroniser,
// one hit) and is locked with rnd_en high before the first reference edge.
module pll_ctrl_cosim #(
  parameter int BENCH_LOCK_COUNT   = 0,
  parameter bit BENCH_START_LOCKED = 1'b0
) (
  input  wire [3:0] inputs,
  output wire [4:0] outputs
);

  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;

  if (BENCH_LOCK_COUNT < 0 || BENCH_LOCK_COUNT > 255) begin : count_check
    $error("pll_ctrl_cosim: BENCH_LOCK_COUNT must be 0 to 255");
  end

  wire       rst_n = inputs[2];
  wire       clk;
  wire       win;
  wire [2:0] sel;
  wire       rnd_en;
  wire       lock;
  logic      we;

  if (BENCH_START_LOCKED && BENCH_LOCK_COUNT != 1) begin : locked_check
    $error("pll_ctrl_cosim: BENCH_START_LOCKED needs BENCH_LOCK_COUNT=1");
  end

  // Bench clock burst before the first reference edge
  if (BENCH_START_LOCKED) begin : start_locked
    logic burst_clk = 1'b0;
    logic burst_on  = 1'b0;

    initial begin
      @(posedge rst_n);
      burst_on = 1'b1;
      repeat (4) begin
        #0.2 burst_clk = 1'b1;
        #0.2 burst_clk = 1'b0;
      end
      burst_on = 1'b0;
    end

    assign clk = inputs[3] | burst_clk;
    assign win = inputs[1] | burst_on;
  end else begin : reference_clock
    assign clk = inputs[3];
    assign win = inputs[1];
  end

  // Bench write of the lock count
  if (BENCH_LOCK_COUNT != 0) begin : bench_write
    logic written;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        written <= 1'b0;
      else
        written <= 1'b1;
    end

    assign we = !written;
  end else begin : port_idle
    assign we = 1'b0;
  end

  // With div, lost and early low the warm start goes to lock untouched. bb low
  // lets tracking walk the line code down to 0, which no output of the vector
  // carries, so the loop decks see the same five signals as before.
  /* verilator lint_off PINCONNECTEMPTY */
  pll_ctrl controller (
    .clk       (clk),
    .rst_n     (rst_n),
    .div       (1'b0),
    .win       (win),
    .bb        (1'b0),
    .lost      (1'b0),
    .early     (1'b0),
    .warm_start(inputs[0]),
    .addr      (ADDR_LOCK_COUNT),
    .wdata     (8'(BENCH_LOCK_COUNT)),
    .we        (we),
    .rdata     (),
    .band      (),
    .icp       (),
    .trim      (),
    .coarse    (),
    .force_level(),
    .trim_mode (),
    .sel       (sel),
    .rnd_en    (rnd_en),
    .lock      (lock)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign outputs = {sel[0], sel[1], sel[2], rnd_en, lock};

endmodule
