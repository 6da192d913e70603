// pll_ctrl as one input and one output vector for ngspice's d_cosim (ivlng)

`timescale 1ns / 1ps

// The Icarus shim hands vector bits to d_cosim most significant first, so the
// bit order here is the order of the nodes in the d_cosim instance.
//
// The register port stays idle unless BENCH_LOCK_COUNT is nonzero. Then the
// wrapper writes it to the lock-count register on the first clock edge after
// reset release, which wins over the warm start's load on the same edge, so a
// short transistor bench can have the randomizer on after one in-window cycle.
module pll_ctrl_cosim #(
  parameter int BENCH_LOCK_COUNT = 0
) (
  input  wire [3:0] inputs,
  output wire [4:0] outputs
);

  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;

  if (BENCH_LOCK_COUNT < 0 || BENCH_LOCK_COUNT > 255) begin : count_check
    $error("pll_ctrl_cosim: BENCH_LOCK_COUNT must be 0 to 255");
  end

  wire       clk   = inputs[3];
  wire       rst_n = inputs[2];
  wire [2:0] sel;
  wire       rnd_en;
  wire       lock;
  logic      we;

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

  // rdata unread
  /* verilator lint_off PINCONNECTEMPTY */
  pll_ctrl controller (
    .clk       (clk),
    .rst_n     (rst_n),
    .win       (inputs[1]),
    .warm_start(inputs[0]),
    .addr      (ADDR_LOCK_COUNT),
    .wdata     (8'(BENCH_LOCK_COUNT)),
    .we        (we),
    .rdata     (),
    .sel       (sel),
    .rnd_en    (rnd_en),
    .lock      (lock)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign outputs = {sel[0], sel[1], sel[2], rnd_en, lock};

endmodule
