// Start-up and loop control of the PLL on the reference clock. After reset the
// sequencer waits for the bias, trims the randomizer's line against its
// bang-bang sampler, picks the VCO band and the pump current from divider counts
// taken with vctrl forced, and acquires with the randomizer in bypass. Once the
// PFD's window flag has held for the lock count it turns the randomizer on, keeps
// trimming the line and falls back to acquisition on 4 misses in 16 cycles. A warm
// start skips calibration and acquires at once with the codes held in the registers.
//
// Register map
//
// | addr | name       | access         | reset     | bits                                                     |
// |------|------------|----------------|-----------|----------------------------------------------------------|
// | 0    | status     | read           | -         | lock (0), rnd_en (1), state (5:2), band_fail (6),        |
// |      |            |                |           | trim_fail (7)                                            |
// | 1    | lock_count | read/write     | 64        | in-window cycles to lock (0 acts as 1), warm start: 16   |
// | 2    | control    | read/write     | 0000_0110 | warm_start (0), rnd_allow (1), track_en (2),             |
// |      |            |                |           | band_override (3), icp_override (4), trim_override (5),  |
// |      |            |                |           | restart (6, write 1, reads 0)                            |
// | 3    | codes      | read/write     | 20, 4     | write {icp, band} overrides, read the codes in use       |
// | 4    | trim       | read/write     | 64        | write the {coarse, trim} override, read the code in use  |
// | 5    | seed       | read/write     | 7'h5b     | LFSR seed (6:0), loaded on entry to lock, 0 written as 1 |
// | 6    | events     | read, w1 clear | 0         | lost seen (0), early seen (1), lock lost (2),            |
// |      |            |                |           | band restarts (4:3)                                      |
// | 7    | lost_count | read, w clear  | 0         | lost pulses, saturating at 255                           |
//
// The warm_start pin acts in idle, straight after reset. The warm_start bit acts at
// the end of the bias wait, so a restart written with it set waits for the bias and
// then acquires with the stored codes.

`timescale 1ns / 1ps

module pll_ctrl #(
  parameter logic [6:0] LFSR_SEED = 7'h5b
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       win,
  input  logic       bb,
  input  logic       lost,
  input  logic       early,
  input  logic       warm_start,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [2:0] band,
  output logic [4:0] icp,
  output logic [5:0] trim,
  output logic       coarse,
  // the pump's force[1:0], renamed because force is a keyword
  output logic [1:0] force_level,
  output logic       trim_mode,
  output logic [2:0] sel,
  output logic       rnd_en,
  output logic       lock
);

  localparam int MISS_WINDOW = 16;
  localparam int MISS_LIMIT  = 4;
  localparam int COUNT_WIDTH = 14;
  localparam int TIMER_WIDTH = 13;

  localparam logic [2:0] ADDR_STATUS     = 3'd0;
  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;
  localparam logic [2:0] ADDR_CONTROL    = 3'd2;
  localparam logic [2:0] ADDR_CODES      = 3'd3;
  localparam logic [2:0] ADDR_TRIM       = 3'd4;
  localparam logic [2:0] ADDR_SEED       = 3'd5;
  localparam logic [2:0] ADDR_EVENTS     = 3'd6;
  localparam logic [2:0] ADDR_LOST_COUNT = 3'd7;

  localparam int CONTROL_WARM_START    = 0;
  localparam int CONTROL_RND_ALLOW     = 1;
  localparam int CONTROL_TRACK_EN      = 2;
  localparam int CONTROL_BAND_OVERRIDE = 3;
  localparam int CONTROL_ICP_OVERRIDE  = 4;
  localparam int CONTROL_TRIM_OVERRIDE = 5;
  localparam int CONTROL_RESTART       = 6;

  localparam logic [7:0] LOCK_COUNT_RESET = 8'd64;
  localparam logic [7:0] LOCK_COUNT_WARM  = 8'd16;
  localparam logic [5:0] CONTROL_RESET    = 6'b00_0110;
  localparam logic [2:0] BAND_RESET       = 3'd4;
  localparam logic [4:0] ICP_RESET        = 5'd20;
  localparam logic [6:0] LINE_MIDDLE      = 7'd64;
  localparam logic [6:0] LINE_TOP         = 7'd127;

  localparam logic [1:0] FORCE_OFF  = 2'b00;
  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  // Last timer value of each wait and count
  localparam logic [TIMER_WIDTH-1:0] BIAS_LAST         = 13'd255;
  localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST       = 13'd15;
  localparam logic [TIMER_WIDTH-1:0] SEARCH_LAST       = 13'd255;
  localparam logic [TIMER_WIDTH-1:0] BRACKET_LAST      = 13'd1023;
  localparam logic [TIMER_WIDTH-1:0] ICP_LAST          = 13'd4095;
  localparam logic [TIMER_WIDTH-1:0] TRIM_LAST         = 13'd7;
  localparam logic [TIMER_WIDTH-1:0] ACQUIRE_LAST      = 13'd8191;

  localparam logic [COUNT_WIDTH-1:0] SEARCH_TARGET  = 14'd256;
  localparam logic [COUNT_WIDTH-1:0] BRACKET_TARGET = 14'd1024;

  // Icp code = round(2304 / D), done as floor((2 x 2304 + D) / 2D)
  localparam logic [15:0] ICP_NUMERATOR = 16'd4608;
  localparam logic [4:0]  ICP_MIN       = 5'd8;
  localparam logic [4:0]  ICP_MAX       = 5'd31;

  // Tracking moves the line code when the sum would reach +16 or -16
  localparam logic signed [5:0] TRACK_TOP    = 6'sd15;
  localparam logic signed [5:0] TRACK_BOTTOM = -6'sd15;

  // Band search steps: three binary steps, then the bracketing pair
  localparam logic [2:0] STEP_BRACKET_LOW  = 3'd3;
  localparam logic [2:0] STEP_BRACKET_HIGH = 3'd4;

  // Icp calibration steps
  localparam logic [2:0] STEP_COUNT_LOW  = 3'd0;
  localparam logic [2:0] STEP_COUNT_HIGH = 3'd1;
  localparam logic [2:0] STEP_DIVIDE     = 3'd2;

  // An all-zero seed would stall the LFSR
  if (LFSR_SEED == 7'd0) begin : seed_check
    $error("pll_ctrl: LFSR_SEED must be nonzero");
  end

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS_WAIT = 4'd1,
    TRIM      = 4'd2,
    BAND      = 4'd3,
    ICP       = 4'd4,
    ACQUIRE   = 4'd5,
    LOCKED    = 4'd6
  } state_t;

  state_t                   state;
  state_t                   state_next;
  logic                     entering;

  // Synchronised inputs
  logic                     win_meta;
  logic                     win_sync;
  logic                     bb_meta;
  logic                     bb_sync;
  logic                     lost_meta;
  logic                     lost_sync;
  logic                     lost_last;
  logic                     early_meta;
  logic                     early_sync;

  // Divider counter
  logic [1:0]               div_reset_sync;
  logic                     div_rst_n;
  logic [COUNT_WIDTH-1:0]   div_binary;
  logic [COUNT_WIDTH-1:0]   div_gray;
  logic [COUNT_WIDTH-1:0]   div_gray_meta;
  logic [COUNT_WIDTH-1:0]   div_gray_sync;
  logic [COUNT_WIDTH-1:0]   div_count;

  // Registers
  logic [7:0]               lock_count;
  logic [5:0]               control;
  logic [2:0]               band_override_code;
  logic [4:0]               icp_override_code;
  logic [6:0]               line_override_code;
  logic [6:0]               seed;
  logic                     lost_seen;
  logic                     early_seen;
  logic                     lock_lost;
  logic [7:0]               lost_count;
  logic                     control_write;
  logic                     events_write;
  logic                     restart_write;
  logic                     warm_request;
  logic                     rnd_allow;
  logic                     track_en;
  logic                     band_override;
  logic                     icp_override;
  logic                     trim_override;
  logic                     warm_load;

  // Sequencer
  logic [TIMER_WIDTH-1:0]   timer;
  logic                     counting;
  logic [2:0]               step;
  logic [COUNT_WIDTH-1:0]   count_start;
  logic [COUNT_WIDTH-1:0]   count_first;
  logic [COUNT_WIDTH-1:0]   window_count;
  logic                     settle_end;
  logic                     window_end;
  logic [1:0]               restarts;
  logic                     band_fail;
  logic                     trim_fail;

  // Codes in use
  logic [2:0]               band_code;
  logic [4:0]               icp_code;
  logic [6:0]               line_code;

  // Acquisition and lock
  logic [7:0]               hit_count;
  logic                     count_reached;
  logic                     miss_now;
  logic [MISS_WINDOW-2:0]   miss_history;
  logic [MISS_WINDOW-1:0]   miss_window;
  logic                     lock_miss;
  logic                     acquire_timeout;
  logic                     early_block;
  logic [6:0]               lfsr;
  logic signed [5:0]        track_sum;

  // Band search
  logic                     band_fast;
  logic [2:0]               band_bit;
  logic [2:0]               band_searched;
  logic [COUNT_WIDTH-1:0]   distance_low;
  logic [COUNT_WIDTH-1:0]   distance_high;
  logic                     band_done;

  // Icp calibration
  logic signed [COUNT_WIDTH:0] count_difference;
  logic [15:0]              remainder;
  logic [15:0]              divisor;
  logic [5:0]               quotient;
  logic                     divide_more;
  logic                     icp_done;

  // Line trim
  logic [3:0]               trim_votes;
  logic                     trim_long;
  logic                     trim_answered;
  logic                     trim_previous;
  logic                     trim_turned;
  logic [6:0]               trim_stepped;
  logic                     trim_done;

  // x^7 + x^6 + 1, three shifts a cycle
  function automatic logic [6:0] lfsr_advance(input logic [6:0] value);
    logic [6:0] shifted;
    shifted = value;
    for (int shift = 0; shift < 3; shift++)
      shifted = {shifted[5:0], shifted[6] ^ shifted[5]};
    lfsr_advance = shifted;
  endfunction

  function automatic int unsigned count_ones(input logic [MISS_WINDOW-1:0] value);
    int unsigned total;
    total = 0;
    for (int bit_index = 0; bit_index < MISS_WINDOW; bit_index++)
      total += int'(value[bit_index]);
    count_ones = total;
  endfunction

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int bit_index = COUNT_WIDTH - 2; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
    gray_to_binary = binary;
  endfunction

  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count,
                                                      input logic [COUNT_WIDTH-1:0] target);
    if (count >= target)
      distance = count - target;
    else
      distance = target - count;
  endfunction

  // Input synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win_meta   <= 1'b0;
      win_sync   <= 1'b0;
      bb_meta    <= 1'b0;
      bb_sync    <= 1'b0;
      lost_meta  <= 1'b0;
      lost_sync  <= 1'b0;
      lost_last  <= 1'b0;
      early_meta <= 1'b0;
      early_sync <= 1'b0;
    end else begin
      win_meta   <= win;
      win_sync   <= win_meta;
      bb_meta    <= bb;
      bb_sync    <= bb_meta;
      lost_meta  <= lost;
      lost_sync  <= lost_meta;
      lost_last  <= lost_sync;
      early_meta <= early;
      early_sync <= early_meta;
    end
  end

  // The divider counter is reset asynchronously and leaves reset two div edges
  // after rst_n rises, so it holds a defined zero while div is still.
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n)
      div_reset_sync <= 2'b00;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign div_rst_n = div_reset_sync[1];

  // Gray-coded divider count
  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 1'b1;
      div_gray   <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
    end
  end

  // Divider count into the reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_gray_meta <= '0;
      div_gray_sync <= '0;
    end else begin
      div_gray_meta <= div_gray;
      div_gray_sync <= div_gray_meta;
    end
  end

  assign div_count    = gray_to_binary(div_gray_sync);
  assign window_count = div_count - count_start;

  // Control bits
  assign rnd_allow     = control[CONTROL_RND_ALLOW];
  assign track_en      = control[CONTROL_TRACK_EN];
  assign band_override = control[CONTROL_BAND_OVERRIDE];
  assign icp_override  = control[CONTROL_ICP_OVERRIDE];
  assign trim_override = control[CONTROL_TRIM_OVERRIDE];

  // Register port strobes
  assign control_write = we && addr == ADDR_CONTROL;
  assign events_write  = we && addr == ADDR_EVENTS;
  assign restart_write = control_write && wdata[CONTROL_RESTART];
  assign warm_request  = warm_start || control[CONTROL_WARM_START];
  assign warm_load     = entering && state_next == ACQUIRE
                         && (state == IDLE || (state == BIAS_WAIT && control[CONTROL_WARM_START]));

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_count         <= LOCK_COUNT_RESET;
      control            <= CONTROL_RESET;
      band_override_code <= BAND_RESET;
      icp_override_code  <= ICP_RESET;
      line_override_code <= LINE_MIDDLE;
      seed               <= LFSR_SEED;
      lost_seen          <= 1'b0;
      early_seen         <= 1'b0;
      lock_lost          <= 1'b0;
      lost_count         <= '0;
    end else begin
      if (we) begin
        case (addr)
          ADDR_CONTROL: control <= wdata[5:0];
          ADDR_CODES: begin
            icp_override_code  <= wdata[7:3];
            band_override_code <= wdata[2:0];
          end
          ADDR_TRIM: line_override_code <= wdata[6:0];
          ADDR_SEED: begin
            if (wdata[6:0] == 7'd0)
              seed <= 7'd1;
            else
              seed <= wdata[6:0];
          end
          default: ;
        endcase
      end

      // A port write wins over the warm-start load
      if (we && addr == ADDR_LOCK_COUNT)
        lock_count <= wdata;
      else if (warm_load)
        lock_count <= LOCK_COUNT_WARM;

      // Sticky events, an event on the clearing edge wins
      if (lost_sync && !lost_last)
        lost_seen <= 1'b1;
      else if (events_write && wdata[0])
        lost_seen <= 1'b0;

      if (state == LOCKED && early_sync)
        early_seen <= 1'b1;
      else if (events_write && wdata[1])
        early_seen <= 1'b0;

      if (state == LOCKED && lock_miss)
        lock_lost <= 1'b1;
      else if (events_write && wdata[2])
        lock_lost <= 1'b0;

      // Lost pulses
      if (we && addr == ADDR_LOST_COUNT)
        lost_count <= '0;
      else if (lost_sync && !lost_last && lost_count != 8'hff)
        lost_count <= lost_count + 8'd1;
    end
  end

  // Register read
  always_comb begin
    case (addr)
      ADDR_STATUS:     rdata = {trim_fail, band_fail, state, rnd_en, lock};
      ADDR_LOCK_COUNT: rdata = lock_count;
      ADDR_CONTROL:    rdata = {2'b00, control};
      ADDR_CODES:      rdata = {icp_code, band_code};
      ADDR_TRIM:       rdata = {1'b0, line_code};
      ADDR_SEED:       rdata = {1'b0, seed};
      ADDR_EVENTS:     rdata = {3'b000, restarts, lock_lost, early_seen, lost_seen};
      ADDR_LOST_COUNT: rdata = lost_count;
      default:         rdata = 8'h00;
    endcase
  end

  // Acquisition and lock detect
  //
  // The lock comparison is an inequality, so a count of 0 acts as 1 and a count
  // written below the hits already made locks on the next hit.
  assign count_reached   = ({1'b0, hit_count} + 9'd1) >= {1'b0, lock_count};
  assign acquire_timeout = timer == ACQUIRE_LAST;

  always_comb begin
    miss_now = 1'b1;
    if (win_sync)
      miss_now = 1'b0;
  end

  assign miss_window = {miss_history, miss_now};
  assign lock_miss   = count_ones(miss_window) >= MISS_LIMIT;

  // Measurement windows
  always_comb begin
    settle_end = 1'b0;
    window_end = 1'b0;
    case (state)
      TRIM: begin
        settle_end = !counting && timer == TRIM_LAST;
        window_end = counting && timer == TRIM_LAST;
      end
      BAND: begin
        settle_end = !counting && timer == SETTLE_LAST;
        if (step >= STEP_BRACKET_LOW)
          window_end = counting && timer == BRACKET_LAST;
        else
          window_end = counting && timer == SEARCH_LAST;
      end
      ICP: begin
        settle_end = !counting && timer == SETTLE_LAST && step != STEP_DIVIDE;
        window_end = counting && timer == ICP_LAST && step != STEP_DIVIDE;
      end
      default: ;
    endcase
  end

  // Band search decisions
  assign band_fast     = window_count > SEARCH_TARGET;
  assign band_bit      = 3'b100 >> step;
  assign distance_low  = distance(count_first, BRACKET_TARGET);
  assign distance_high = distance(window_count, BRACKET_TARGET);
  assign band_done     = state == BAND && window_end && step == STEP_BRACKET_HIGH;

  always_comb begin
    band_searched = band_code;
    if (band_fast)
      band_searched = band_code & ~band_bit;
  end

  // Icp calibration decisions
  assign count_difference = $signed({1'b0, window_count}) - $signed({1'b0, count_first});
  assign divide_more      = remainder >= divisor && quotient != 6'd32;
  assign icp_done         = state == ICP && ((step == STEP_COUNT_HIGH && window_end && count_difference <= 0)
                                             || (step == STEP_DIVIDE && !divide_more));

  // Line trim decisions, a 4 to 4 tie counts as short
  always_comb begin
    trim_long = 1'b0;
    if (trim_votes + 4'(bb_sync) > 4'd4)
      trim_long = 1'b1;
  end

  assign trim_turned  = trim_answered && trim_long != trim_previous;
  assign trim_stepped = trim_long ? line_code + 7'd1 : line_code - 7'd1;
  assign trim_done    = state == TRIM && window_end
                        && (trim_turned || trim_stepped == 7'd0 || trim_stepped == LINE_TOP);

  // Next state
  always_comb begin
    state_next = state;
    case (state)
      IDLE: begin
        if (warm_request)
          state_next = ACQUIRE;
        else
          state_next = BIAS_WAIT;
      end

      BIAS_WAIT: begin
        if (timer == BIAS_LAST) begin
          if (control[CONTROL_WARM_START])
            state_next = ACQUIRE;
          else if (!trim_override)
            state_next = TRIM;
          else if (!band_override)
            state_next = BAND;
          else if (!icp_override)
            state_next = ICP;
          else
            state_next = ACQUIRE;
        end
      end

      TRIM: begin
        if (trim_done) begin
          if (!band_override)
            state_next = BAND;
          else if (!icp_override)
            state_next = ICP;
          else
            state_next = ACQUIRE;
        end
      end

      BAND: begin
        if (band_done) begin
          if (!icp_override)
            state_next = ICP;
          else
            state_next = ACQUIRE;
        end
      end

      ICP: begin
        if (icp_done)
          state_next = ACQUIRE;
      end

      ACQUIRE: begin
        if (win_sync && count_reached)
          state_next = LOCKED;
        else if (acquire_timeout && restarts < 2'd2) begin
          if (!band_override)
            state_next = BAND;
          else if (!icp_override)
            state_next = ICP;
        end
      end

      LOCKED: begin
        if (lock_miss)
          state_next = ACQUIRE;
      end

      default: state_next = IDLE;
    endcase

    if (restart_write)
      state_next = BIAS_WAIT;
  end

  // A restart enters its state afresh even when the sequencer is already there
  assign entering = state_next != state || restart_write;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      counting      <= 1'b0;
      step          <= '0;
      count_start   <= '0;
      count_first   <= '0;
      remainder     <= '0;
      divisor       <= '0;
      quotient      <= '0;
      trim_votes    <= '0;
      trim_answered <= 1'b0;
      trim_previous <= 1'b0;
      restarts      <= '0;
      band_fail     <= 1'b0;
      trim_fail     <= 1'b0;
      hit_count     <= '0;
      miss_history  <= '0;
      early_block   <= 1'b0;
      track_sum     <= '0;
      lfsr          <= LFSR_SEED;
      band_code     <= BAND_RESET;
      icp_code      <= ICP_RESET;
      line_code     <= LINE_MIDDLE;
      force_level   <= FORCE_OFF;
      trim_mode     <= 1'b0;
      lock          <= 1'b0;
      rnd_en        <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer + 1'b1;

      // A return to band search on the clearing edge still counts
      if (events_write && wdata[4:3] != 2'b00)
        restarts <= '0;

      case (state)
        // Line trim, one step every 16 cycles
        TRIM: begin
          if (settle_end) begin
            counting   <= 1'b1;
            timer      <= '0;
            trim_votes <= '0;
          end else if (window_end) begin
            counting      <= 1'b0;
            timer         <= '0;
            trim_answered <= 1'b1;
            trim_previous <= trim_long;
            line_code     <= trim_stepped;
            if (trim_done && !trim_turned)
              trim_fail <= 1'b1;
          end else if (counting && bb_sync) begin
            trim_votes <= trim_votes + 4'd1;
          end
        end

        // Binary search, then the nearer of the bracketing pair
        BAND: begin
          if (settle_end) begin
            counting    <= 1'b1;
            timer       <= '0;
            count_start <= div_count;
          end else if (window_end) begin
            counting <= 1'b0;
            timer    <= '0;
            step     <= step + 3'd1;
            if (step < STEP_BRACKET_LOW - 3'd1) begin
              band_code <= band_searched | (band_bit >> 1);
            end else if (step == STEP_BRACKET_LOW - 3'd1) begin
              if (band_searched == 3'd7)
                band_code <= 3'd6;
              else
                band_code <= band_searched;
            end else if (step == STEP_BRACKET_LOW) begin
              count_first <= window_count;
              band_code   <= band_code + 3'd1;
            end else if (distance_low < distance_high) begin
              band_code <= band_code - 3'd1;
            end
          end
        end

        // Counts at 0.6 V and 1.2 V, then Icp = round(2304 / D) by subtraction
        ICP: begin
          if (settle_end) begin
            counting    <= 1'b1;
            timer       <= '0;
            count_start <= div_count;
          end else if (window_end) begin
            counting <= 1'b0;
            timer    <= '0;
            if (step == STEP_COUNT_LOW) begin
              count_first <= window_count;
              step        <= STEP_COUNT_HIGH;
              force_level <= FORCE_HIGH;
            end else if (count_difference <= 0) begin
              band_fail <= 1'b1;
            end else begin
              remainder <= ICP_NUMERATOR + 16'(count_difference);
              divisor   <= 16'(count_difference) << 1;
              quotient  <= '0;
              step      <= STEP_DIVIDE;
            end
          end else if (step == STEP_DIVIDE) begin
            if (divide_more) begin
              remainder <= remainder - divisor;
              quotient  <= quotient + 6'd1;
            end else if (quotient < 6'(ICP_MIN)) begin
              icp_code <= ICP_MIN;
            end else if (quotient > 6'(ICP_MAX)) begin
              icp_code <= ICP_MAX;
            end else begin
              icp_code <= quotient[4:0];
            end
          end
        end

        // Consecutive in-window cycles, and the return to band search
        ACQUIRE: begin
          if (!win_sync)
            hit_count <= '0;
          else
            hit_count <= hit_count + 8'd1;

          if (acquire_timeout && state_next != LOCKED && restarts != 2'd3) begin
            restarts <= restarts + 2'd1;
            if (restarts == 2'd2)
              band_fail <= 1'b1;
          end
        end

        // Lock, randomizer and trim tracking
        LOCKED: begin
          miss_history <= miss_window[MISS_WINDOW-2:0];
          lfsr         <= lfsr_advance(lfsr);

          if (early_sync)
            early_block <= 1'b1;

          if (!rnd_allow || early_block || early_sync)
            rnd_en <= 1'b0;
          else
            rnd_en <= 1'b1;

          if (track_en && !trim_override) begin
            if (bb_sync) begin
              if (track_sum == TRACK_TOP) begin
                track_sum <= '0;
                if (line_code != LINE_TOP)
                  line_code <= line_code + 7'd1;
              end else begin
                track_sum <= track_sum + 6'sd1;
              end
            end else begin
              if (track_sum == TRACK_BOTTOM) begin
                track_sum <= '0;
                if (line_code != 7'd0)
                  line_code <= line_code - 7'd1;
              end else begin
                track_sum <= track_sum - 6'sd1;
              end
            end
          end
        end

        default: ;
      endcase

      if (restart_write) begin
        restarts  <= '0;
        band_fail <= 1'b0;
        trim_fail <= 1'b0;
      end

      // Entry to a state
      if (entering) begin
        timer         <= '0;
        counting      <= 1'b0;
        step          <= '0;
        hit_count     <= '0;
        miss_history  <= '0;
        trim_votes    <= '0;
        trim_answered <= 1'b0;
        force_level   <= FORCE_OFF;
        trim_mode     <= 1'b0;
        lock          <= 1'b0;
        rnd_en        <= 1'b0;

        case (state_next)
          TRIM: begin
            trim_mode <= 1'b1;
            line_code <= LINE_MIDDLE;
          end
          BAND: begin
            force_level <= FORCE_MID;
            band_code <= 3'b100;
          end
          ICP:
            force_level <= FORCE_LOW;
          LOCKED: begin
            lock        <= 1'b1;
            rnd_en      <= rnd_allow;
            lfsr        <= seed;
            track_sum   <= '0;
            early_block <= 1'b0;
          end
          default: ;
        endcase
      end

      // Override codes outside their own calibration, and all three on a warm start
      if (warm_load || (band_override && state != BAND))
        band_code <= band_override_code;
      if (warm_load || (icp_override && state != ICP))
        icp_code <= icp_override_code;
      if (warm_load || (trim_override && state != TRIM))
        line_code <= line_override_code;
    end
  end

  assign band   = band_code;
  assign icp    = icp_code;
  assign trim   = line_code[5:0];
  assign coarse = line_code[6];
  assign sel    = lfsr[2:0];

endmodule
