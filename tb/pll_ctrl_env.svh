// Shared testbench body for pll_ctrl with a behavioural VCO, divider and line

  localparam real PERIOD    = 10.0;
  localparam real TARGET_HZ = 3.2e9;
  localparam real KVCO_NOM  = 150e6;

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] BIAS_WAIT = 4'd1;
  localparam logic [3:0] TRIM      = 4'd2;
  localparam logic [3:0] BAND      = 4'd3;
  localparam logic [3:0] ICP       = 4'd4;
  localparam logic [3:0] ACQUIRE   = 4'd5;
  localparam logic [3:0] LOCKED    = 4'd6;

  localparam logic [2:0] ADDR_STATUS     = 3'd0;
  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;
  localparam logic [2:0] ADDR_CONTROL    = 3'd2;
  localparam logic [2:0] ADDR_CODES      = 3'd3;
  localparam logic [2:0] ADDR_TRIM       = 3'd4;
  localparam logic [2:0] ADDR_SEED       = 3'd5;
  localparam logic [2:0] ADDR_EVENTS     = 3'd6;
  localparam logic [2:0] ADDR_LOST_COUNT = 3'd7;

  localparam logic [7:0] CONTROL_RESET  = 8'h06;
  localparam logic [7:0] WARM_START     = 8'h01;
  localparam logic [7:0] RND_ALLOW      = 8'h02;
  localparam logic [7:0] TRACK_EN       = 8'h04;
  localparam logic [7:0] BAND_OVERRIDE  = 8'h08;
  localparam logic [7:0] ICP_OVERRIDE   = 8'h10;
  localparam logic [7:0] TRIM_OVERRIDE  = 8'h20;
  localparam logic [7:0] RESTART        = 8'h40;

  localparam logic [1:0] FORCE_OFF  = 2'b00;
  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  // Controller
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       div = 1'b0;
  logic       win;
  logic       bb;
  logic       lost = 1'b0;
  logic       early = 1'b0;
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

  // VCO frequency from the band's value at 0.9 V plus Kvco times (vctrl - 0.9 V)
  real band_hz [8];
  real kvco = KVCO_NOM;
  real vctrl_free = 0.9;
  bit  loop_settles = 1'b1;

  function automatic real clamp_real(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // vctrl that puts the VCO on target in a band, unclamped
  function automatic real vctrl_for_target(input int code);
    if (kvco == 0.0)
      return 99.0;
    return 0.9 + (TARGET_HZ - band_hz[code]) / kvco;
  endfunction

  function automatic bit target_reachable(input int code);
    real needed;
    needed = vctrl_for_target(code);
    return needed >= 0.4 && needed <= 1.4;
  endfunction

  // With force off the loop holds vctrl where it puts the VCO on target,
  // inside the 0.4 to 1.4 V window, unless the bench holds its own level.
  function automatic real vctrl_now();
    case (force_level)
      FORCE_LOW:  return 0.6;
      FORCE_MID:  return 0.9;
      FORCE_HIGH: return 1.2;
      default:    return loop_settles ? clamp_real(vctrl_for_target(band), 0.4, 1.4) : vctrl_free;
    endcase
  endfunction

  function automatic real fout_hz();
    real frequency;
    if ($isunknown(band))
      return TARGET_HZ;
    frequency = band_hz[band] + kvco * (vctrl_now() - 0.9);
    return frequency < 1e9 ? 1e9 : frequency;
  endfunction

  // Divider at fout/32. A rephase request parks it low until the next reset,
  // which restarts it a set fraction of a reference period after a clock edge.
  bit   rephase_request = 1'b0;
  real  rephase_fraction = 0.0;
  event rephase_start;

  always begin
    if (rephase_request) begin
      rephase_request = 1'b0;
      div = 1'b0;
      @(rephase_start);
      #(rephase_fraction * PERIOD);
    end
    #(16.0e9 / fout_hz()) div = ~div;
  end

  // The divider's half period is at most 16 ns, so it parks within the wait
  task automatic rephase_divider(input real fraction);
    rephase_fraction = fraction;
    rephase_request = 1'b1;
    #(PERIOD * 4);
  endtask

  // Line with a long span (bb high) below the crossover code
  int   crossover = 64;
  bit   bb_driven = 1'b0;
  logic bb_drive = 1'b0;
  bit   bb_flips = 1'b0;
  int   cycle_count = 0;

  always @(posedge clk)
    cycle_count <= cycle_count + 1;

  function automatic int line_code();
    return {coarse, trim};
  endfunction

  // Flipped answers on two cycles of every eight, so any 8-cycle majority holds
  function automatic logic line_answer();
    logic answer;
    answer = line_code() < crossover;
    if (bb_flips && (cycle_count % 8 == 1 || cycle_count % 8 == 4))
      answer = ~answer;
    return answer;
  endfunction

  // Balanced noise with four high answers in random order in every 8-cycle block
  bit         bb_noise = 1'b0;
  logic [7:0] noise_blocks [64];
  int         noise_seed = 2026;

  initial
    foreach (noise_blocks[block]) begin
      logic [7:0] pattern;
      pattern = 8'h0f;
      for (int position = 7; position > 0; position--) begin
        int   other;
        logic held;
        other = $unsigned($random(noise_seed)) % (position + 1);
        held = pattern[position];
        pattern[position] = pattern[other];
        pattern[other] = held;
      end
      noise_blocks[block] = pattern;
    end

  function automatic logic noise_answer();
    return noise_blocks[(cycle_count / 8) % 64][cycle_count % 8];
  endfunction

  always @(negedge clk) begin
    #1;
    bb = !bb_driven ? line_answer() : (bb_noise ? noise_answer() : bb_drive);
  end

  // Noise ends at a block boundary, so what it left in the tracking sum is small
  task automatic end_noise(input logic value);
    do
      @(negedge clk);
    while (cycle_count % 8 != 0);
    bb_noise = 1'b0;
    bb_drive = value;
  endtask

  // PFD window: with the loop settling, high whenever force is off and the
  // target is reachable in the band in use
  bit   win_driven = 1'b0;
  logic win_drive = 1'b0;

  always @(negedge clk) begin
    #1;
    win = win_driven ? win_drive : (force_level == FORCE_OFF && loop_settles && target_reachable(band));
  end

  // Bands spaced by a fixed step, band 0 at first_hz
  task automatic set_bands(input real first_hz, input real step_hz);
    foreach (band_hz[code])
      band_hz[code] = first_hz + code * step_hz;
  endtask

  // Results
  string bench_name;
  int    cases = 0;
  int    failures = 0;

  task automatic report(input bit ok, input string name, input string detail);
    cases++;
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic finish_bench();
    $display("%s: %0d cases, %0d failures", bench_name, cases, failures);
    $finish_and_return(failures != 0);
  endtask

  // Port access, inputs change on the falling edge
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    addr = ADDR_STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    logic [2:0] previous;
    previous = addr;
    addr = address;
    #0.1;
    value = rdata;
    addr = previous;
    #0.1;
  endtask

  function automatic logic [3:0] state_now();
    return rdata[5:2];
  endfunction

  task automatic read_state(output logic [3:0] value);
    logic [7:0] status;
    read_register(ADDR_STATUS, status);
    value = status[5:2];
  endtask

  task automatic read_status(output logic [7:0] value);
    read_register(ADDR_STATUS, value);
  endtask

  task automatic drive_win(input logic value);
    @(negedge clk);
    win_driven = 1'b1;
    win_drive = value;
  endtask

  task automatic drive_bb(input logic value);
    @(negedge clk);
    bb_driven = 1'b1;
    bb_noise = 1'b0;
    bb_drive = value;
  endtask

  // Reset held for three edges and released on a falling edge
  task automatic reset_dut();
    @(negedge clk);
    rst_n = 1'b0;
    we = 1'b0;
    addr = ADDR_STATUS;
    @(posedge clk);
    -> rephase_start;
    repeat (3) next_edge();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Edges until the sequencer shows a state, limit + 1 if it never does
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int edges);
    logic [3:0] current;
    edges = 0;
    while (edges <= limit) begin
      next_edge();
      edges++;
      read_state(current);
      if (current == wanted)
        return;
    end
  endtask

  // Edges until lock is high, limit + 1 if it never is
  task automatic wait_lock(input int limit, output int edges);
    edges = 0;
    while (edges <= limit) begin
      next_edge();
      edges++;
      if (lock === 1'b1)
        return;
    end
  endtask

  // Sequencer trace, one sample an edge
  logic [3:0] trace_states [$];
  int         trace_edges [16];
  int         acquire_stints [$];
  int         trace_total;
  int         force_wrong;
  int         trim_mode_wrong;
  int         force_low_edges;
  int         force_high_edges;
  bit         force_order_ok;
  int         band_fail_edge;
  int         trim_fail_edge;
  logic [2:0] entry_band;
  logic [4:0] entry_icp;
  int         entry_code;
  logic [7:0] trace_status;

  task automatic trace_clear();
    trace_states.delete();
    acquire_stints.delete();
    foreach (trace_edges[code])
      trace_edges[code] = 0;
    trace_total = 0;
    force_wrong = 0;
    trim_mode_wrong = 0;
    force_low_edges = 0;
    force_high_edges = 0;
    force_order_ok = 1'b1;
    band_fail_edge = -1;
    trim_fail_edge = -1;
    entry_band = 'x;
    entry_icp = 'x;
    entry_code = -1;
  endtask

  function automatic logic [1:0] force_expected(input logic [3:0] state, input logic [1:0] actual);
    case (state)
      BAND:    return FORCE_MID;
      ICP:     return actual == FORCE_HIGH ? FORCE_HIGH : FORCE_LOW;
      default: return FORCE_OFF;
    endcase
  endfunction

  // Edges until the sequencer enters stop (or shows it after limit edges).
  // The first edge of each state is not judged, so outputs may follow the
  // state one edge late.
  task automatic trace_run(input logic [3:0] stop, input int limit);
    logic [3:0] state;
    logic [3:0] previous;
    bit         settled;
    int         stint;
    previous = trace_states.size() ? trace_states[$] : 4'hf;
    stint = 0;
    for (int edge_index = 0; edge_index < limit; edge_index++) begin
      next_edge();
      trace_total++;
      read_status(trace_status);
      state = trace_status[5:2];
      settled = (state == previous);
      if (!settled) begin
        if (previous == ACQUIRE)
          acquire_stints.push_back(stint);
        trace_states.push_back(state);
        stint = 0;
        if (state == ACQUIRE) begin
          entry_band = band;
          entry_icp = icp;
          entry_code = line_code();
        end
      end
      stint++;
      trace_edges[state]++;
      if (settled && force_level !== force_expected(state, force_level))
        force_wrong++;
      if (settled && trim_mode !== (state == TRIM))
        trim_mode_wrong++;
      if (state == ICP && force_level == FORCE_LOW) begin
        force_low_edges++;
        if (force_high_edges != 0)
          force_order_ok = 1'b0;
      end
      if (state == ICP && force_level == FORCE_HIGH)
        force_high_edges++;
      if (band_fail_edge < 0 && trace_status[6] === 1'b1)
        band_fail_edge = trace_total;
      if (trim_fail_edge < 0 && trace_status[7] === 1'b1)
        trim_fail_edge = trace_total;
      previous = state;
      if (!settled && state == stop)
        return;
    end
  endtask

  function automatic string state_list();
    string text;
    text = "";
    foreach (trace_states[index])
      text = {text, $sformatf("%0d ", trace_states[index])};
    return text;
  endfunction

  // Reset, overrides written in bias wait, then a trace to stop
  logic [7:0] override_codes = {5'd20, 3'd4};
  logic [7:0] override_trim = 8'd64;

  task automatic start_run(input real phase, input logic [7:0] control, input logic [3:0] stop, input int limit);
    rephase_divider(phase);
    reset_dut();
    trace_clear();
    trace_states.push_back(IDLE);
    if ((control & (BAND_OVERRIDE | ICP_OVERRIDE)) != 0)
      write_register(ADDR_CODES, override_codes);
    if ((control & TRIM_OVERRIDE) != 0)
      write_register(ADDR_TRIM, override_trim);
    if (control != CONTROL_RESET)
      write_register(ADDR_CONTROL, control);
    trace_run(stop, limit);
  endtask

  initial begin
    #40ms;
    $display("FAIL %s.timeout: bench did not finish", bench_name);
    failures++;
    finish_bench();
  end
