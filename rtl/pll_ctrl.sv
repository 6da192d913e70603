// Loop control on the reference clock. After reset the controller waits in
// idle until warm_start releases it into acquisition with the stored codes,
// which also loads 16 into the lock-count register. Acquisition keeps the
// randomizer in bypass and asserts lock and rnd_en once the run of consecutive
// cycles with the PFD's win flag high reaches the lock count. In lock a 7-bit
// LFSR moves three bits a cycle to pick a fresh tap every reference period, and
// 4 misses within the last 16 cycles send the loop back to acquisition.

`timescale 1ns / 1ps

module pll_ctrl #(
  parameter logic [6:0] LFSR_SEED = 7'h5b
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       win,
  input  logic       warm_start,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [2:0] sel,
  output logic       rnd_en,
  output logic       lock
);

  localparam int MISS_WINDOW = 16;
  localparam int MISS_LIMIT  = 4;

  // Register map, every other address reads 0 and ignores writes
  //
  // | addr | name       | access     | contents                                            |
  // |------|------------|------------|-----------------------------------------------------|
  // | 0    | status     | read       | lock (bit 0), rnd_en (1), state (4:2)               |
  // | 1    | lock_count | read/write | in-window cycles to lock (0 acts as 1), 64 at reset |
  localparam logic [2:0] ADDR_STATUS     = 3'd0;
  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd1;

  localparam logic [7:0] LOCK_COUNT_RESET = 8'd64;
  localparam logic [7:0] LOCK_COUNT_WARM  = 8'd16;

  // An all-zero seed would stall the LFSR
  if (LFSR_SEED == 7'd0) begin : seed_check
    $error("pll_ctrl: LFSR_SEED must be nonzero");
  end

  // Room is kept in the encoding for bias wait, trim, band search and Icp
  // calibration, which sit between idle and acquisition.
  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    ACQUIRE = 3'd5,
    LOCKED  = 3'd6
  } state_t;

  state_t                   state;
  logic                     win_meta;
  logic                     win_sync;
  logic [7:0]               lock_count;
  logic [7:0]               hit_count;
  logic                     count_reached;
  logic                     warm_entry;
  logic [MISS_WINDOW-2:0]   miss_history;
  logic [MISS_WINDOW-1:0]   miss_window;
  logic [6:0]               lfsr;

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

  // win synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win_meta <= 1'b0;
      win_sync <= 1'b0;
    end else begin
      win_meta <= win;
      win_sync <= win_meta;
    end
  end

  assign warm_entry = (state == IDLE) && warm_start;

  // Lock-count register, a port write wins over the warm-start load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lock_count <= LOCK_COUNT_RESET;
    else if (we && addr == ADDR_LOCK_COUNT)
      lock_count <= wdata;
    else if (warm_entry)
      lock_count <= LOCK_COUNT_WARM;
  end

  // Register read
  always_comb begin
    case (addr)
      ADDR_STATUS:     rdata = {3'b000, state, rnd_en, lock};
      ADDR_LOCK_COUNT: rdata = lock_count;
      default:         rdata = 8'h00;
    endcase
  end

  // The comparison is an inequality, so a count of 0 acts as 1 and a count
  // written below the hits already made during acquisition locks on the next
  // hit instead of waiting for the counter to wrap.
  assign count_reached = ({1'b0, hit_count} + 9'd1) >= {1'b0, lock_count};

  // Misses of the last 15 cycles and the current one
  assign miss_window = {miss_history, ~win_sync};

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      hit_count    <= '0;
      miss_history <= '0;
      lock         <= 1'b0;
      rnd_en       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (warm_entry) begin
            state     <= ACQUIRE;
            hit_count <= '0;
          end
        end

        ACQUIRE: begin
          if (!win_sync) begin
            hit_count <= '0;
          end else if (count_reached) begin
            state        <= LOCKED;
            hit_count    <= '0;
            miss_history <= '0;
            lock         <= 1'b1;
            rnd_en       <= 1'b1;
          end else begin
            hit_count <= hit_count + 8'd1;
          end
        end

        LOCKED: begin
          if (count_ones(miss_window) >= MISS_LIMIT) begin
            state        <= ACQUIRE;
            miss_history <= '0;
            lock         <= 1'b0;
            rnd_en       <= 1'b0;
          end else begin
            miss_history <= miss_window[MISS_WINDOW-2:0];
          end
        end

        default: begin
          state  <= IDLE;
          lock   <= 1'b0;
          rnd_en <= 1'b0;
        end
      endcase
    end
  end

  // Tap select PRBS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lfsr <= LFSR_SEED;
    else if (state == LOCKED)
      lfsr <= lfsr_advance(lfsr);
  end

  assign sel = lfsr[2:0];

endmodule
