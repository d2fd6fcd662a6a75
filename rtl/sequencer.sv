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
  input  logic        code_write,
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
  logic        walk_down;
  logic        walk_up;
  logic        walk;
  logic        walk_busy;
  logic        walk_up_held;
  logic [4:0]  walk_band;
  logic [4:0]  walk_pair;
  logic [4:0]  entry_pair [0:8];
  logic        entry_usable [0:8];
  logic [9:0]  pair_key;
  logic [3:0]  pair_index_held;
  logic [7:0]  pair_fast_code;
  logic [7:0]  pair_slow_code;
  logic signed [29:0] hop_product;
  logic [15:0] hop_value;
  logic signed [15:0] hop_excess;
  logic [2:0]  hop_gear;
  logic [2:0]  hop_stage;
  logic [2:0]  hop_stage_next;
  logic [1:0]  hop_settle;
  logic [4:0]  hop_band_held;
  logic        hop_found_held;
  logic [7:0]  hop_from_held;
  logic [7:0]  hop_to_held;
  logic signed [12:0] hop_codes_held;
  logic signed [9:0]  hop_spread_held;
  logic signed [15:0] hop_jump_held;
  logic signed [23:0] hop_base_held;
  logic signed [23:0] hop_stretch_held;
  logic signed [23:0] hop_sum_held;
  logic signed [15:0] hop_step_held;
  logic        hop_apply;
  logic        hop_load;
  logic        table_relock;
  logic signed [15:0] excess;
  logic signed [15:0] excess_next;
  logic signed [15:0] shift;
  logic signed [15:0] shift_next;
  logic        shift_valid;
  logic        shift_valid_next;
  logic signed [15:0] offset_held;
  logic signed [15:0] drift_held;
  logic signed [15:0] relock_target;
  logic [15:0] relock_value;
  logic signed [15:0] relock_excess;
  logic [16:0] jump_up;
  logic [16:0] jump_down;
  logic [15:0] jumped_value;
  logic        table_store;
  logic        cal_next_ratio;
  logic        lock_timeout;
  logic        cal_entry;
  logic        relock;
  logic        from_table;

  // an excess is kept within 1023 codes, four times the DAC's range, which bounds the hop's product
  function automatic logic signed [15:0] limited(input logic signed [15:0] value);
    limited = value > 16'sd1023 ? 16'sd1023 : (value < -16'sd1023 ? -16'sd1023 : value);
  endfunction

  // table lookups at the present and the requested ratio
  assign present_index = 4'(ratio - 5'd8);
  assign requested_index = 4'(divide - 5'd8);
  assign cal_index = 4'(cal_ratio - 5'd8);
  assign on_near_band = entry_valid[present_index] && band == near_bands[present_index];
  assign on_other_band = entry_valid[present_index] && other_valids[present_index]
                         && band == other_bands[present_index];
  assign present_code = on_other_band ? other_codes[present_index] : near_codes[present_index];

  // band walk: when the code leaves 16 to 239, the loop moves one band the way the code left, band 0
  // being the fastest, into any band, so that it follows the ring wherever temperature and supply
  // take it. the ring frequency is the same power of its current in two neighbouring bands, so the
  // code of the same frequency in the next band is c_b + (c - c_a)(RING_OFFSET + c_b)/(RING_OFFSET + c_a),
  // c_a and c_b the codes of one frequency in the two bands of a pair that calibration locked. the
  // pair is the one nearest the step taken, the present entry's on a tie, so that a hop between the
  // two bands of an entry lands on their own locked codes; the bands of the pair that calibration
  // locked at the other N stand in for the others, whose ratio differs by a few LSB.
  // excess is the part of a loaded code beyond the DAC's ends, in whole codes, that a relock or a hop
  // leaves for the hops that follow; the code then sits at that end
  assign walk_down = (excess < 0 || (excess == 16'sd0 && code < CODE_LOW)) && band != 5'd31;
  assign walk_up = (excess > 0 || (excess == 16'sd0 && code > CODE_HIGH)) && band != 5'd0;
  assign walk = cal_done && !skip_calibration && entry_valid[present_index] && (walk_down || walk_up);
  assign walk_band = walk_up_held ? band - 5'd1 : band + 5'd1;
  assign walk_pair = walk_up_held ? band - 5'd1 : band;

  // the entry whose two locked bands lie nearest the step, the present entry's on a tie: the least of
  // a key made of the distance, the tie's preference and the entry, in a tree. an other band whose lock
  // ran into an end of the DAC gives no ratio. each entry's pair is registered from TABLE, which only
  // calibration writes
  always_comb begin
    logic [9:0] keys [0:8];
    logic [9:0] first [0:4];
    logic [9:0] second [0:2];
    logic [9:0] third [0:1];
    logic [4:0] distance;
    for (int entry = 0; entry < 9; entry++) begin
      distance = entry_pair[entry] > walk_pair ? entry_pair[entry] - walk_pair : walk_pair - entry_pair[entry];
      keys[entry] = entry_usable[entry] ? {distance, 4'(entry) != present_index, 4'(entry)} : 10'h3ff;
    end
    for (int pair = 0; pair < 4; pair++)
      first[pair] = keys[2 * pair] < keys[2 * pair + 1] ? keys[2 * pair] : keys[2 * pair + 1];
    first[4] = keys[8];
    second[0] = first[0] < first[1] ? first[0] : first[1];
    second[1] = first[2] < first[3] ? first[2] : first[3];
    second[2] = first[4];
    third[0] = second[0] < second[1] ? second[0] : second[1];
    third[1] = second[2];
    pair_key = third[0] < third[1] ? third[0] : third[1];
  end

  assign pair_fast_code = near_bands[pair_index_held] < other_bands[pair_index_held]
                          ? near_codes[pair_index_held] : other_codes[pair_index_held];
  assign pair_slow_code = near_bands[pair_index_held] < other_bands[pair_index_held]
                          ? other_codes[pair_index_held] : near_codes[pair_index_held];

  // the hop takes six cycles after the one it is seen in, with the integrator held, so that no
  // cycle holds more than one sum at the slow corner: the pair in the first, its codes in the second,
  // the differences in the third, the product and the base in the fourth, the sum in the fifth, and
  // the load in the sixth.
  // in 1/256 LSB the new value is a + 256 (c_b - c_a + e) + (c + e - c_a)(c_b - c_a) 256/(RING_OFFSET + 128),
  // a the accumulator, c its code and e the excess; the hop moves the frequency's code in the
  // loaded band by none of this, so the shift since the load takes c_b - c_a and the stretch
  assign hop_product = hop_codes_held * hop_spread_held * $signed(30'(RECIPROCAL));
  assign hop_value = hop_sum_held < 0 ? 16'h0000 : (hop_sum_held > 24'sh00ffff ? 16'hffff : hop_sum_held[15:0]);
  assign hop_excess = limited(hop_sum_held < 0 ? 16'(hop_sum_held >>> 8)
                            : (hop_sum_held > 24'sh00ffff ? 16'((hop_sum_held >>> 8) - 24'sd255) : 16'sd0));
  assign hop_gear = hop_found_held ? GEAR_QUARTER : GEAR_COARSE;
  assign hop_apply = hop_stage == 3'd6;

  // a relock waits for a hop under way and for the drift to take the hop's shift, two cycles later
  assign walk_busy = hop_stage != 3'd0 || hop_settle != 2'd0 || excess != 16'sd0;

  // drift since the last load from TABLE, which the walk's hops keep as the code the loaded band would
  // need, carries over to the new ratio as the same shift of code from its entry; after a band or code
  // written by firmware only the locked codes of the present entry tell the drift. it is registered
  // from the present code and the shift, so a relock takes it from the cycle before
  assign relock_target = $signed({8'd0, near_codes[requested_index]}) + drift_held;
  assign relock_value = relock_target < 0 ? 16'h0000
                      : (relock_target > 16'sd255 ? 16'hff00 : {relock_target[7:0], 8'h00});
  assign relock_excess = limited(relock_target < 0 ? relock_target
                                 : (relock_target > 16'sd255 ? relock_target - 16'sd255 : 16'sd0));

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
    hop_stage_next = 3'd0;
    excess_next = excess;
    shift_next = shift;
    shift_valid_next = shift_valid;
    table_relock = 1'b0;
    hop_load = 1'b0;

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
            excess_next = 16'sd0;
            shift_next = 16'sd0;
            shift_valid_next = 1'b1;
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

      // a relock whose drift carries the code past an end of the DAC walks on to its band here, with
      // the pump off
      RELOAD:
        if (hop_apply) begin
          hop_load = 1'b1;
          load_gear = start_gear;
        end else if (hop_stage != 3'd0) begin
          hop_stage_next = hop_stage + 3'd1;
        end else if (excess != 16'sd0 && walk) begin
          hop_stage_next = 3'd1;
        end else begin
          // past the last band the code stays at the DAC's end
          next_state = SETTLE;
          excess_next = 16'sd0;
        end
      SETTLE: next_state = TRACK;

      TRACK:
        if (relock && !walk_busy) begin
          next_state = RELOAD;
          table_relock = 1'b1;
        end else if (freeze) begin
          next_state = HOLD;
        end else if (hop_apply) begin
          hop_load = 1'b1;
          load_gear = hop_gear;
        end else if (hop_stage != 3'd0) begin
          hop_stage_next = hop_stage + 3'd1;
        end else if (walk) begin
          hop_stage_next = 3'd1;
        end else if (excess != 16'sd0) begin
          excess_next = 16'sd0;
        end

      HOLD:
        if (relock) begin
          next_state = RELOAD;
          table_relock = 1'b1;
        end else if (reengage || !hold_enable || !locked) begin
          next_state = TRACK;
          load = 1'b1;
          load_value = jumped_value;
          load_gear = GEAR_QUARTER;
        end

      default: next_state = FAIL;
    endcase

    // a relock from tracking or hold, and a hop's load in reload or tracking
    if (table_relock) begin
      load = 1'b1;
      ratio_next = divide;
      if (from_table) begin
        load_value = relock_value;
        band_next = near_bands[requested_index];
        excess_next = relock_excess;
        shift_next = 16'sd0;
        shift_valid_next = 1'b1;
      end
    end
    if (hop_load) begin
      load = 1'b1;
      load_value = hop_value;
      band_next = hop_band_held;
      excess_next = hop_excess;
      shift_next = shift - hop_step_held;
      shift_valid_next = shift_valid && hop_found_held;
    end

    if (state != BIAS && !enable) begin
      next_state = OFF;
      load = 1'b0;
      band_next = band;
      hop_stage_next = 3'd0;
      excess_next = 16'sd0;
    end
    if (calibrate && state != BIAS) begin
      next_state = CAL_START;
      band_next = band;
      hop_stage_next = 3'd0;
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
      excess_next = 16'sd0;
      shift_valid_next = 1'b0;
    end
    if (state == CAL_SEARCH && !search_done)
      band_next = search_band;
    if (band_write && (state == BIAS || state == OFF || state == FAIL || state == TRACK || state == HOLD)) begin
      band_next = band_value;
      hop_stage_next = 3'd0;
      excess_next = 16'sd0;
      shift_valid_next = 1'b0;
    end
    // a code written by firmware leaves the drift to the present entry's locked codes
    if (code_write && !calibrating) begin
      excess_next = 16'sd0;
      shift_valid_next = 1'b0;
    end
  end

  // the integrator takes no decision from the cycle after a hop is seen to the one it is applied
  // in. a stall taken from the hop itself would close a combinational loop through freeze, the
  // integrator's reversal and the lock detector's hold request
  assign hop_pending = hop_stage != 3'd0 || excess != 16'sd0;

  // each entry's pair of neighbouring bands, for the band walk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 9; entry++) begin
        entry_pair[entry] <= 5'd0;
        entry_usable[entry] <= 1'b0;
      end
    end else begin
      for (int entry = 0; entry < 9; entry++) begin
        entry_pair[entry] <= near_bands[entry] < other_bands[entry] ? near_bands[entry] : other_bands[entry];
        entry_usable[entry] <= entry_valid[entry] && other_valids[entry] && other_codes[entry] != 8'd0
                               && other_codes[entry] != 8'd255
                               && (near_bands[entry] + 5'd1 == other_bands[entry]
                                   || other_bands[entry] + 5'd1 == near_bands[entry]);
      end
    end
  end

  // band hop stages, and the drift a relock carries
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hop_stage <= 3'd0;
      hop_settle <= 2'd0;
      hop_band_held <= 5'd0;
      hop_found_held <= 1'b0;
      hop_from_held <= 8'd0;
      hop_to_held <= 8'd0;
      walk_up_held <= 1'b0;
      hop_codes_held <= 13'sd0;
      pair_index_held <= 4'd0;
      hop_spread_held <= 10'sd0;
      hop_jump_held <= 16'sd0;
      hop_base_held <= 24'sd0;
      hop_stretch_held <= 24'sd0;
      hop_sum_held <= 24'sd0;
      hop_step_held <= 16'sd0;
      excess <= 16'sd0;
      shift <= 16'sd0;
      shift_valid <= 1'b0;
      offset_held <= 16'sd0;
      drift_held <= 16'sd0;
    end else begin
      hop_stage <= hop_stage_next;
      hop_settle <= hop_apply ? 2'd2 : (hop_settle != 2'd0 ? hop_settle - 2'd1 : 2'd0);
      excess <= excess_next;
      shift <= shift_next;
      shift_valid <= shift_valid_next;
      if (hop_stage == 3'd0)
        walk_up_held <= walk_up;
      if (hop_stage == 3'd1) begin
        hop_band_held <= walk_band;
        hop_found_held <= pair_key != 10'h3ff;
        pair_index_held <= pair_key[3:0];
      end
      if (hop_stage == 3'd2) begin
        hop_from_held <= walk_up_held ? pair_slow_code : pair_fast_code;
        hop_to_held <= walk_up_held ? pair_fast_code : pair_slow_code;
      end
      if (hop_stage == 3'd3) begin
        hop_codes_held <= 13'($signed({8'd0, code}) + excess - $signed({8'd0, hop_from_held}));
        hop_spread_held <= $signed({2'd0, hop_to_held}) - $signed({2'd0, hop_from_held});
        hop_jump_held <= $signed({8'd0, hop_to_held}) - $signed({8'd0, hop_from_held}) + excess;
      end
      if (hop_stage == 3'd4) begin
        hop_stretch_held <= 24'((hop_product + (30'sd1 <<< 8)) >>> 9);
        hop_base_held <= $signed({8'd0, accumulator}) + $signed({hop_jump_held, 8'd0});
      end
      if (hop_stage == 3'd5) begin
        hop_sum_held <= hop_found_held ? hop_base_held + hop_stretch_held : 24'sh008000;
        hop_step_held <= 16'(hop_spread_held) + 16'((hop_stretch_held + 24'sd128) >>> 8);
      end

      offset_held <= shift + excess - $signed({8'd0, near_codes[present_index]});
      if (!locked)
        drift_held <= 16'sd0;
      else if (shift_valid)
        drift_held <= $signed({8'd0, code}) + offset_held;
      else if (on_near_band || on_other_band)
        drift_held <= $signed({8'd0, code}) - $signed({8'd0, present_code});
      else
        drift_held <= 16'sd0;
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
