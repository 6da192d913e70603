// pll_ctrl as one input and one output vector for ngspice's d_cosim (ivlng)

`timescale 1ns / 1ps

// The Icarus shim hands vector bits to d_cosim most significant first, so the
// bit order here is the order of the nodes in the d_cosim instance.
module pll_ctrl_cosim (
  input  wire [3:0] inputs,
  output wire [4:0] outputs
);

  wire [2:0] sel;
  wire       rnd_en;
  wire       lock;

  pll_ctrl controller (
    .clk       (inputs[3]),
    .rst_n     (inputs[2]),
    .win       (inputs[1]),
    .warm_start(inputs[0]),
    .sel       (sel),
    .rnd_en    (rnd_en),
    .lock      (lock)
  );

  assign outputs = {sel[0], sel[1], sel[2], rnd_en, lock};

endmodule
