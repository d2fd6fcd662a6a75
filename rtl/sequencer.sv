`timescale 1ns/1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        hold_enable,
  input  logic        calibrate,
  input  logic        skip_calibration,
  input  logic [4:0]  divide,
  input  logic        band_write,
  input  logic [4:0]  band_value,
  input  logic [2:0]  start_gear,
  input  logic [3:0]  window_jump,
  input  logic        locked,
  input  logic        hold_request,
  input  logic        reengage,
  input  logic        reengage_late,
  input  logic [7:0]  code,
  input  logic [15:0] accumulator,
  input  logic [7:0]  frozen_code,
  input  logic [4:0]  search_band,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic [4:0]  near_band,
  input  logic [4:0]  other_band,
  input  logic        other_valid,
  input  logic        search_active,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [9:0]  count,
  input  logic [3:0]  table_index,
  input  logic        table_word,
  output logic [15:0] table_entry,
  output logic        search_start,
  output logic        search_clear,
  output logic        monitor_start,
  output logic        count_error,
  output logic        run,
  output logic        hold,
  output logic        calibrating,
  output logic        lock_hold_enable,
  output logic        load,
  output logic [15:0] load_value,
  output logic [2:0]  load_gear,
  output logic        freeze,
  output logic        hop_pending,
  output logic [4:0]  band,
  output logic [4:0]  band_next,
  output logic [3:0]  p,
  output logic        ext,
  output logic        reload,
  output logic        cp_en,
  output logic        ready,
  output logic [1:0]  mode,
  output logic        cal_done,
  output logic        cal_fail
);

  typedef enum logic [3:0] {
    BIAS       = 4'd0,
    OFF        = 4'd1,
    CAL_START  = 4'd2,
    CAL_SEARCH = 4'd3,
    CAL_RELOAD = 4'd4,
    CAL_SETTLE = 4'd5,
    CAL_LOCK   = 4'd6,
    FAIL       = 4'd7,
    RELOAD     = 4'd8,
    SETTLE     = 4'd9,
    TRACK      = 4'd10,
    HOLD       = 4'd11
  } state_t;

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_TRACK = 2'd1;
  localparam logic [1:0] MODE_HOLD = 2'd2;
  localparam logic [1:0] MODE_CALIBRATE = 2'd3;
  localparam logic [2:0] GEAR_COARSE = 3'd0;
  localparam logic [2:0] GEAR_QUARTER = 3'd1;
  localparam logic [7:0] CODE_LOW = 8'd16;
  localparam logic [7:0] CODE_HIGH = 8'd239;
  localparam logic [9:0] COUNT_TARGET = 10'd256;
  localparam logic [9:0] COUNT_LIMIT = 10'd2;

  // ring current in DAC LSB is RING_OFFSET + code: the floor's 5 x 192 + 72 and the vtoi's
  // 20 uA at balance (about 384)
  localparam int RING_OFFSET = 1416;
  // 2^17 / (RING_OFFSET + 128): the divisor taken at mid-range leaves under 0.25 code of error
  // for locked codes either side of 128
  localparam int RECIPROCAL = ((1 << 17) + (RING_OFFSET + 128) / 2) / (RING_OFFSET + 128);

  state_t      state;
  state_t      next_state;
  logic [3:0]  bias_count;
  logic [4:0]  ratio;
  logic [4:0]  cal_ratio;
  logic        cal_other;
  logic [9:0]  lock_timer;
  logic        monitor_pending;
  logic        monitor_valid;

  // calibration table, one entry a ratio from 8 to 16
  logic        entry_valid [0:8];
  logic [4:0]  near_bands [0:8];
  logic [7:0]  near_codes [0:8];
  logic [4:0]  other_bands [0:8];
  logic [7:0]  other_codes [0:8];
  logic        other_valids [0:8];

  logic [4:0]  ratio_next;
  logic [3:0]  present_index;
  logic [3:0]  requested_index;
  logic [3:0]  cal_index;
  logic        on_near_band;
  logic        on_other_band;
  logic [7:0]  present_code;
  logic [7:0]  hop_locked;
  logic signed [17:0] hop_offset;
  logic signed [9:0]  hop_codes;
  logic signed [9:0]  hop_spread;
  logic signed [26:0] hop_product;
  logic signed [17:0] hop_stretch;
  logic signed [19:0] hop_sum;
  logic [15:0] hop_value;
  logic [4:0]  hop_band;
  logic        hop;
  logic [1:0]  hop_stage;
  logic [1:0]  hop_stage_next;
  logic [4:0]  hop_band_held;
  logic signed [19:0] hop_base_held;
  logic signed [9:0]  hop_codes_held;
  logic signed [9:0]  hop_spread_held;
  logic signed [17:0] hop_stretch_held;
  logic [4:0]  neighbour_band;
  logic        neighbour_hop;
  logic signed [9:0] drift;
  logic [7:0]  relock_code;
  logic [16:0] jump_up;
  logic [16:0] jump_down;
  logic [15:0] jumped_value;
  logic        table_store;
  logic        cal_next_ratio;
  logic        lock_timeout;
  logic        cal_entry;
  logic        relock;
  logic        from_table;

  function automatic logic [7:0] shifted(input logic [7:0] base, input logic signed [9:0] offset);
    logic signed [10:0] value;
    value = $signed({3'd0, base}) + offset;
    if (value < 0)
      shifted = 8'd0;
    else if (value > 255)
      shifted = 8'd255;
    else
      shifted = value[7:0];
  endfunction

  // table lookups at the present and the requested ratio
  assign present_index = 4'(ratio - 5'd8);
  assign requested_index = 4'(divide - 5'd8);
  assign cal_index = 4'(cal_ratio - 5'd8);
  assign on_near_band = entry_valid[present_index] && band == near_bands[present_index];
  assign on_other_band = entry_valid[present_index] && other_valids[present_index]
                         && band == other_bands[present_index];
  assign present_code = on_other_band ? other_codes[present_index] : near_codes[present_index];

  // drift since calibration at the present ratio carries over to the new one
  assign drift = (locked && (on_near_band || on_other_band))
                 ? $signed({2'd0, code}) - $signed({2'd0, present_code}) : 10'sd0;
  assign relock_code = shifted(near_codes[requested_index], drift);

  // band hop to the other locked band when it lies the way the code left; band 0 is the fastest.
  // the ring frequency is the same power of its current in both bands, so the code of the same
  // frequency there is c_b + (c - c_a)(RING_OFFSET + c_b)/(RING_OFFSET + c_a), c_a and c_b the
  // locked codes, taken in 1/256 LSB as c_b + d + d (c_b - c_a)/(RING_OFFSET + c_a), with the
  // whole code in the last term. the sum does not fit one reference period at the slow corner, so
  // it takes three cycles after the one the hop is seen in: the operands are held in the first, the
  // product is taken in the second, and the hop is applied in the third, with the integrator held
  // meanwhile
  assign hop_band = on_near_band ? other_bands[present_index] : near_bands[present_index];
  assign hop_locked = on_near_band ? other_codes[present_index] : near_codes[present_index];
  assign hop_offset = $signed({2'd0, accumulator}) - $signed({2'd0, present_code, 8'd0});
  assign hop_codes = $signed({2'd0, code}) - $signed({2'd0, present_code});
  assign hop_spread = $signed({2'd0, hop_locked}) - $signed({2'd0, present_code});
  assign hop_product = hop_codes_held * hop_spread_held * $signed(27'(RECIPROCAL));
  assign hop_stretch = 18'((hop_product + (27'sd1 <<< 8)) >>> 9);
  assign hop_sum = hop_base_held + hop_stretch_held;
  assign hop_value = hop_sum < 0 ? 16'h0000 : (hop_sum > 20'sh0ffff ? 16'hffff : hop_sum[15:0]);
  assign hop = cal_done && !skip_calibration && other_valids[present_index]
               && (on_near_band || on_other_band)
               && ((code < CODE_LOW && hop_band > band) || (code > CODE_HIGH && hop_band < band));

  // when the supply has moved the ring past both locked bands, the code leaves its range toward a band
  // that calibration did not lock: the loop moves there at code 128 and the 1 LSB gear, which the
  // proportional path holds within its range while the code walks
  assign neighbour_band = code > CODE_HIGH ? band - 5'd1 : band + 5'd1;
  assign neighbour_hop = cal_done && !skip_calibration && !hop && (on_near_band || on_other_band)
                         && ((code < CODE_LOW && band != 5'd31) || (code > CODE_HIGH && band != 5'd0));

  // a hold trip moves the code by the window's worth toward the flag, in half LSB
  assign jump_up = {1'b0, code, 8'h00} + {6'd0, window_jump, 7'd0};
  assign jump_down = {1'b0, code, 8'h00} - {6'd0, window_jump, 7'd0};
  assign jumped_value = !reengage ? {code, 8'h00}
                      : reengage_late ? (jump_up[16] ? 16'hffff : jump_up[15:0])
                      : (jump_down[16] ? 16'h0000 : jump_down[15:0]);

  // a DIVN write in reload or settle acts once tracking starts; without TABLE the relock keeps the
  // present band and code
  assign relock = divide != ratio;
  assign from_table = cal_done && !skip_calibration;

  assign lock_timeout = lock_timer == 10'h3ff;
  assign table_store = state == CAL_LOCK && hold_request;
  assign cal_next_ratio = state == CAL_LOCK && ((hold_request && (cal_other || !other_valid))
                                                || (lock_timeout && cal_other));

  always_comb begin
    run = state == TRACK || state == CAL_LOCK;
    hold = state == HOLD;
    calibrating = state == CAL_START || state == CAL_SEARCH || state == CAL_RELOAD
                  || state == CAL_SETTLE || state == CAL_LOCK;
    lock_hold_enable = hold_enable || state == CAL_LOCK;
    freeze = state == TRACK && hold_request && hold_enable;
    search_start = state == CAL_START && !count_busy && !search_active;
    monitor_start = (state == TRACK || state == HOLD) && locked && cal_done && !skip_calibration
                    && !count_busy && !monitor_pending;

    next_state = state;
    load = 1'b0;
    load_value = accumulator;
    load_gear = start_gear;
    band_next = band;
    ratio_next = ratio;
    hop_stage_next = 2'd0;

    case (state)
      BIAS:
        if (bias_count == 4'd15)
          next_state = OFF;

      OFF:
        if (enable) begin
          if (skip_calibration) begin
            next_state = RELOAD;
            load = 1'b1;
          end else if (cal_done) begin
            next_state = RELOAD;
            load = 1'b1;
            load_value = {near_codes[requested_index], 8'h00};
            band_next = near_bands[requested_index];
            ratio_next = divide;
          end else begin
            next_state = CAL_START;
          end
        end

      CAL_START:
        if (search_start)
          next_state = CAL_SEARCH;

      CAL_SEARCH:
        if (search_done && search_fail) begin
          next_state = FAIL;
        end else if (search_done) begin
          next_state = CAL_RELOAD;
          load = 1'b1;
          load_value = 16'h8000;
          band_next = near_band;
        end

      CAL_RELOAD: next_state = CAL_SETTLE;
      CAL_SETTLE: next_state = CAL_LOCK;

      CAL_LOCK:
        if (lock_timeout && !cal_other) begin
          next_state = FAIL;
        end else if (cal_next_ratio) begin
          // the table is full after ratio 16, and the loop then locks from it as at enable
          if (cal_ratio == 5'd16)
            next_state = OFF;
          else
            next_state = CAL_START;
        end else if (hold_request) begin
          next_state = CAL_RELOAD;
          load = 1'b1;
          load_value = 16'h8000;
          band_next = other_band;
        end

      RELOAD: next_state = SETTLE;
      SETTLE: next_state = TRACK;

      TRACK:
        if (relock) begin
          next_state = RELOAD;
          load = 1'b1;
          if (from_table) begin
            load_value = {relock_code, 8'h00};
            band_next = near_bands[requested_index];
          end
          ratio_next = divide;
        end else if (freeze) begin
          next_state = HOLD;
        end else if (hop_stage == 2'd3) begin
          load = 1'b1;
          load_value = hop_value;
          load_gear = GEAR_QUARTER;
          band_next = hop_band_held;
        end else if (hop_stage != 2'd0) begin
          hop_stage_next = hop_stage + 2'd1;
        end else if (hop) begin
          hop_stage_next = 2'd1;
        end else if (neighbour_hop) begin
          load = 1'b1;
          load_value = 16'h8000;
          load_gear = GEAR_COARSE;
          band_next = neighbour_band;
        end

      HOLD:
        if (relock) begin
          next_state = RELOAD;
          load = 1'b1;
          if (from_table) begin
            load_value = {relock_code, 8'h00};
            band_next = near_bands[requested_index];
          end
          ratio_next = divide;
        end else if (reengage || !hold_enable || !locked) begin
          next_state = TRACK;
          load = 1'b1;
          load_value = jumped_value;
          load_gear = GEAR_QUARTER;
        end

      default: next_state = FAIL;
    endcase

    if (state != BIAS && !enable) begin
      next_state = OFF;
      load = 1'b0;
      band_next = band;
      hop_stage_next = 2'd0;
    end
    if (calibrate && state != BIAS) begin
      next_state = CAL_START;
      band_next = band;
      hop_stage_next = 2'd0;
    end
    cal_entry = next_state == CAL_START && (state != CAL_START || calibrate);
    search_clear = cal_entry;

    if (state == BIAS || state == OFF || state == FAIL)
      ratio_next = divide;

    // band search runs at code 128
    if (cal_entry) begin
      ratio_next = (calibrate || state == OFF) ? 5'd8 : cal_ratio + 5'd1;
      load = 1'b1;
      load_value = 16'h8000;
      load_gear = start_gear;
    end
    if (state == CAL_SEARCH && !search_done)
      band_next = search_band;
    if (band_write && (state == BIAS || state == OFF || state == FAIL || state == TRACK || state == HOLD)) begin
      band_next = band_value;
      hop_stage_next = 2'd0;
    end
  end

  // the integrator takes no decision from the cycle after a hop is seen to the one it is applied
  // in. a stall taken from the hop itself would close a combinational loop through freeze, the
  // integrator's reversal and the lock detector's hold request
  assign hop_pending = hop_stage != 2'd0;

  // band hop operands and product
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hop_stage <= 2'd0;
      hop_band_held <= 5'd0;
      hop_base_held <= 20'sd0;
      hop_codes_held <= 10'sd0;
      hop_spread_held <= 10'sd0;
      hop_stretch_held <= 18'sd0;
    end else begin
      hop_stage <= hop_stage_next;
      if (hop_stage == 2'd1) begin
        hop_band_held <= hop_band;
        hop_base_held <= $signed({4'd0, hop_locked, 8'd0}) + hop_offset;
        hop_codes_held <= hop_codes;
        hop_spread_held <= hop_spread;
      end
      if (hop_stage == 2'd2)
        hop_stretch_held <= hop_stretch;
    end
  end

  // state and calibration progress
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      bias_count <= 4'd0;
      cal_ratio <= 5'd8;
      cal_other <= 1'b0;
      lock_timer <= 10'd0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state <= next_state;
      if (state == BIAS)
        bias_count <= bias_count + 4'd1;
      if (cal_entry) begin
        cal_ratio <= ratio_next;
        cal_other <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end
      if (state == CAL_LOCK && next_state == CAL_RELOAD)
        cal_other <= 1'b1;
      lock_timer <= state == CAL_LOCK ? lock_timer + 10'd1 : 10'd0;
      if (cal_next_ratio && cal_ratio == 5'd16 && next_state == OFF)
        cal_done <= 1'b1;
      if (next_state == FAIL && state != FAIL)
        cal_fail <= 1'b1;
    end
  end

  // calibration table
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 9; entry++) begin
        entry_valid[entry] <= 1'b0;
        near_bands[entry] <= 5'd0;
        near_codes[entry] <= 8'd0;
        other_bands[entry] <= 5'd0;
        other_codes[entry] <= 8'd0;
        other_valids[entry] <= 1'b0;
      end
    end else if (calibrate && state != BIAS) begin
      for (int entry = 0; entry < 9; entry++)
        entry_valid[entry] <= 1'b0;
    end else if (state == CAL_SEARCH && search_done) begin
      near_bands[cal_index] <= near_band;
      other_bands[cal_index] <= other_band;
      other_valids[cal_index] <= other_valid;
    end else if (table_store && !cal_other) begin
      near_codes[cal_index] <= frozen_code;
      entry_valid[cal_index] <= 1'b1;
    end else if (table_store) begin
      other_codes[cal_index] <= frozen_code;
    end else if (state == CAL_LOCK && lock_timeout && cal_other) begin
      // the other band cannot reach the target at this supply: its end code is kept, so that a hop
      // still finds it once the supply moves the ring its way
      other_codes[cal_index] <= code;
    end
  end

  assign table_entry = table_word ? {other_valids[table_index], 2'd0, other_bands[table_index], other_codes[table_index]}
                                  : {entry_valid[table_index], 2'd0, near_bands[table_index], near_codes[table_index]};

  // frequency check in tracking and hold, a count over 256 cycles once locked
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      monitor_pending <= 1'b0;
      monitor_valid <= 1'b0;
      count_error <= 1'b0;
    end else begin
      count_error <= 1'b0;
      if (cal_entry) begin
        monitor_pending <= 1'b0;
      end else if (monitor_start) begin
        monitor_pending <= 1'b1;
        monitor_valid <= 1'b1;
      end else if (monitor_pending && count_done) begin
        monitor_pending <= 1'b0;
        count_error <= monitor_valid && locked
                       && (count > COUNT_TARGET + COUNT_LIMIT || count < COUNT_TARGET - COUNT_LIMIT);
      end
      if (load || !(next_state == TRACK || next_state == HOLD) || !locked)
        monitor_valid <= 1'b0;
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 5'd16;
      ratio <= 5'd16;
      p <= 4'd0;
      ext <= 1'b0;
      reload <= 1'b0;
      cp_en <= 1'b0;
      ready <= 1'b0;
      mode <= MODE_OFF;
    end else begin
      band <= band_next;
      ratio <= ratio_next;
      p <= ratio_next < 5'd16 ? 4'(ratio_next - 5'd8) : 4'(ratio_next - 5'd16);
      ext <= ratio_next < 5'd16;
      reload <= next_state == RELOAD || next_state == CAL_RELOAD
                || cal_entry;
      cp_en <= next_state == TRACK || next_state == HOLD || next_state == CAL_LOCK;
      ready <= (next_state == RELOAD || next_state == SETTLE || next_state == TRACK || next_state == HOLD)
               && (ready || (state == TRACK && locked && (cal_done || skip_calibration)));
      case (next_state)
        RELOAD, SETTLE, TRACK: mode <= MODE_TRACK;
        HOLD:                  mode <= MODE_HOLD;
        CAL_START, CAL_SEARCH, CAL_RELOAD, CAL_SETTLE, CAL_LOCK: mode <= MODE_CALIBRATE;
        default:               mode <= MODE_OFF;
      endcase
    end
  end

endmodule
