// Reset test for pll_ctrl: output bits that are X or Z in and after reset, with random inputs

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       div;
  logic       win;
  logic       bb;
  logic       lost;
  logic       early;
  logic       warm_start;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic       we;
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

  int seed = 7514;
  int unknowns = 0;
  int samples = 0;

  pll_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .div       (div),
    .win       (win),
    .bb        (bb),
    .lost      (lost),
    .early     (early),
    .warm_start(warm_start),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .band      (band),
    .icp       (icp),
    .trim      (trim),
    .coarse    (coarse),
    .force_level(force_level),
    .trim_mode (trim_mode),
    .sel       (sel),
    .rnd_en    (rnd_en),
    .lock      (lock)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Divider near the reference rate, out of phase with it
  initial begin
    div = 1'b0;
    forever #(5.07) div = ~div;
  end

  function automatic int unknown_bits(input logic [30:0] value);
    int total;
    total = 0;
    foreach (value[index])
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        total++;
    return total;
  endfunction

  task automatic sample_outputs(input string phase);
    int found;
    found = unknown_bits({rdata, band, icp, trim, coarse, force_level, trim_mode, sel, rnd_en, lock});
    samples++;
    if (found != 0)
      $display("unknown output at %0t ps (%s): rdata=%b band=%b icp=%b trim=%b coarse=%b force=%b trim_mode=%b sel=%b rnd_en=%b lock=%b",
               $time, phase, rdata, band, icp, trim, coarse, force_level, trim_mode, sel, rnd_en, lock);
    unknowns += found;
  endtask

  task automatic random_inputs(input bit writes);
    win = 1'($random(seed));
    bb = 1'($random(seed));
    lost = 1'($random(seed));
    early = 1'($random(seed));
    addr = 3'($random(seed));
    wdata = 8'($random(seed));
    we = writes && ($random(seed) % 4 == 0);
  endtask

  // Inputs change on the falling edge and outputs are sampled just after the
  // rising edge and again before the next falling edge
  task automatic run_cycles(input int cycles, input bit writes, input string phase);
    repeat (cycles) begin
      @(negedge clk);
      random_inputs(writes);
      #1;
      sample_outputs(phase);
      @(posedge clk);
      #1;
      sample_outputs(phase);
    end
  endtask

  // Reset held with unknown inputs, then released with the pin at a level
  task automatic reset_run(input logic pin, input int cycles, input string phase);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (4) begin
      @(negedge clk);
      win = 1'bx;
      bb = 1'bx;
      lost = 1'bx;
      early = 1'bx;
      warm_start = 1'bx;
      we = 1'bx;
      wdata = 8'bx;
      addr = addr + 3'd1;
      #1;
      sample_outputs({phase, ", reset held"});
    end
    @(negedge clk);
    random_inputs(1'b0);
    warm_start = pin;
    rst_n = 1'b1;
    run_cycles(cycles, 1'b1, phase);
  endtask

  initial begin
    win = 1'b0;
    bb = 1'b0;
    lost = 1'b0;
    early = 1'b0;
    warm_start = 1'b0;
    addr = 3'd0;
    wdata = 8'h00;
    we = 1'b0;
    #1;
    rst_n = 1'b0;
    #1;
    sample_outputs("reset, before a clock edge");

    reset_run(1'b0, 300, "cold start");
    reset_run(1'b1, 300, "warm start");
    reset_run(1'b0, 30, "second cold start");

    $display("samples = %0d", samples);
    if (unknowns == 0)
      $display("PASS reset.outputs_known");
    else
      $display("FAIL reset.outputs_known: %0d unknown output bits", unknowns);
    $display("reset_unknowns = %0d", unknowns);
    $display("pll_ctrl_reset_tb: 1 cases, %0d failures", unknowns != 0);
    $finish(0);
  end

endmodule
