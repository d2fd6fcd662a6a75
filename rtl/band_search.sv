`timescale 1ns/1ps

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       count_done,
  input  logic [9:0] count,
  output logic       active,
  output logic [4:0] band,
  output logic       count_start,
  output logic       long_window,
  output logic       done,
  output logic       fail,
  output logic [4:0] near_band,
  output logic [4:0] other_band,
  output logic       other_valid
);

  // fb runs at the reference rate when the ring is on target, so a count over 64 or 256
  // reference cycles reads 64 or 256; 4% of 256 is 10 counts
  localparam logic [9:0] TARGET_SHORT = 10'd64;
  localparam logic [9:0] TARGET_LONG = 10'd256;
  localparam logic [9:0] LIMIT = 10'd10;
  localparam logic [2:0] SETTLE_CYCLES = 3'd4;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    COUNT  = 3'd2,
    DECIDE = 3'd3
  } state_t;

  typedef enum logic [1:0] {
    SEARCH = 2'd0,
    LOWER  = 2'd1,
    UPPER  = 2'd2,
    FASTER = 2'd3
  } phase_t;

  state_t     state;
  phase_t     phase;
  logic [2:0] settle;
  logic [2:0] bit_index;
  logic [4:0] found;
  logic [9:0] kept_count;

  logic [9:0] lower_count;
  logic [9:0] upper_count;
  logic [4:0] lower_band;
  logic [9:0] lower_error;
  logic [9:0] upper_error;
  logic       upper_nearer;
  logic       bracketed;
  logic       both_slow;
  logic       both_fast;

  assign active = state != IDLE;
  assign long_window = phase != SEARCH;

  // the pair counted last: the faster band (lower number) and the next slower one; FASTER counts
  // the faster band after the slower one was kept
  assign lower_count = phase == FASTER ? count : kept_count;
  assign upper_count = phase == FASTER ? kept_count : count;
  assign lower_band = phase == FASTER ? band : band - 5'd1;
  assign lower_error = lower_count > TARGET_LONG ? lower_count - TARGET_LONG : TARGET_LONG - lower_count;
  assign upper_error = upper_count > TARGET_LONG ? upper_count - TARGET_LONG : TARGET_LONG - upper_count;
  assign upper_nearer = upper_error < lower_error;
  assign bracketed = lower_count >= TARGET_LONG && upper_count <= TARGET_LONG;
  assign both_slow = lower_count < TARGET_LONG && upper_count < TARGET_LONG;
  assign both_fast = lower_count > TARGET_LONG && upper_count > TARGET_LONG;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= SEARCH;
      settle <= 3'd0;
      bit_index <= 3'd4;
      found <= 5'd0;
      kept_count <= 10'd0;
      band <= 5'd16;
      count_start <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      near_band <= 5'd0;
      other_band <= 5'd0;
      other_valid <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done <= 1'b0;
      if (clear)
        state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            state <= SETTLE;
            phase <= SEARCH;
            settle <= SETTLE_CYCLES;
            bit_index <= 3'd4;
            found <= 5'd0;
            band <= 5'd16;
            fail <= 1'b0;
          end

        // the ring and the counter's gate settle before each count
        SETTLE:
          if (settle == 3'd0) begin
            state <= COUNT;
            count_start <= 1'b1;
          end else begin
            settle <= settle - 3'd1;
          end

        COUNT:
          if (count_done)
            state <= DECIDE;

        DECIDE: begin
          state <= SETTLE;
          settle <= SETTLE_CYCLES;
          case (phase)
            // keep a band that is still at least as fast as the target, band 0 being the fastest
            SEARCH: begin
              if (count >= TARGET_SHORT)
                found <= band;
              if (bit_index == 3'd0) begin
                phase <= LOWER;
                band <= count >= TARGET_SHORT ? band : found;
              end else begin
                bit_index <= bit_index - 3'd1;
                band <= (count >= TARGET_SHORT ? band : found) | (5'd1 << (bit_index - 3'd1));
              end
            end

            // band 31 has no slower band; when it is slower than the target, the faster one brackets
            LOWER: begin
              kept_count <= count;
              if (band == 5'd31 && count < TARGET_LONG) begin
                phase <= FASTER;
                band <= band - 5'd1;
              end else if (band == 5'd31) begin
                state <= IDLE;
                done <= 1'b1;
                near_band <= band;
                other_band <= band;
                other_valid <= 1'b0;
                fail <= count - TARGET_LONG > LIMIT;
              end else begin
                phase <= UPPER;
                band <= band + 5'd1;
              end
            end

            // a 64-cycle count is 1.6% a count, so the search can end one band off the bracket:
            // the band beyond the nearer of the two is counted until a pair brackets the target
            default: begin
              if (both_fast && lower_band + 5'd1 != 5'd31) begin
                phase <= UPPER;
                kept_count <= upper_count;
                band <= lower_band + 5'd2;
              end else if (both_slow && lower_band != 5'd0) begin
                phase <= FASTER;
                kept_count <= lower_count;
                band <= lower_band - 5'd1;
              end else begin
                state <= IDLE;
                done <= 1'b1;
                near_band <= upper_nearer ? lower_band + 5'd1 : lower_band;
                other_band <= upper_nearer ? lower_band : lower_band + 5'd1;
                other_valid <= bracketed;
                fail <= (upper_nearer ? upper_error : lower_error) > LIMIT;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
