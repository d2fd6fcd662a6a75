`timescale 1ns/1ps

module brefab_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bb_late,
  input  logic        win_early,
  input  logic        win_late,
  input  logic        fb_clk,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [4:0]  band,
  output logic [7:0]  code,
  output logic [3:0]  trim,
  output logic [3:0]  p,
  output logic        ext,
  output logic        reload,
  output logic        cp_en,
  output logic [1:0]  wtrim,
  output logic        oe,
  output logic        ready,
  output logic        locked,
  output logic [1:0]  mode,
  output logic        loss_of_lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [15:0] rdata
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        flag;

  logic        enable;
  logic        hold_enable;
  logic        calibrate;
  logic        skip_calibration;
  logic [4:0]  divide;
  logic        band_write;
  logic        code_write;
  logic        trim_write;
  logic [4:0]  trim_entry;
  logic [3:0]  trim_value;
  logic        clear_loss;
  logic [3:0]  debounce;
  logic [2:0]  start_gear;
  logic [3:0]  window_jump;
  logic [1:0]  window_scale;
  logic [3:0]  table_index;
  logic        table_word;
  logic [15:0] table_entry;

  logic [15:0] accumulator;
  logic [2:0]  gear;
  logic [7:0]  frozen_code;
  logic        reversing;
  logic        run;
  logic        hold;
  logic        calibrating;
  logic        lock_hold_enable;
  logic        sequence_load;
  logic [15:0] sequence_value;
  logic [2:0]  sequence_gear;
  logic        load;
  logic        freeze;
  logic        hop_pending;
  logic        reengage;
  logic        reengage_late;
  logic        lock_regear;
  logic        hold_request;
  logic        count_error;
  logic        at_end;
  logic [4:0]  band_next;

  logic        search_start;
  logic        search_clear;
  logic        search_active;
  logic [4:0]  search_band;
  logic        search_count_start;
  logic        search_long_window;
  logic        search_done;
  logic        search_fail;
  logic [4:0]  near_band;
  logic [4:0]  other_band;
  logic        other_valid;
  logic        monitor_start;
  logic        count_busy;
  logic        count_done;
  logic [9:0]  count;

  // reset asserted at once, released on the second ref edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  assign flag = win_early | win_late;

  // the code at an end of the DAC with the window pointing past it, no band walk under way
  assign at_end = !hop_pending && ((code == 8'hff && win_late) || (code == 8'h00 && win_early));
  assign oe = ready;

  // a preset write of CODE acts in any mode but calibration
  assign load = sequence_load || (code_write && !calibrating);

  regs registers (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .addr             (addr),
    .wdata            (wdata),
    .we               (we),
    .rdata            (rdata),
    .enable           (enable),
    .hold_enable      (hold_enable),
    .calibrate        (calibrate),
    .skip_calibration (skip_calibration),
    .divide           (divide),
    .band_write       (band_write),
    .code_write       (code_write),
    .trim_write       (trim_write),
    .trim_entry       (trim_entry),
    .clear_loss       (clear_loss),
    .debounce         (debounce),
    .wtrim            (wtrim),
    .start_gear       (start_gear),
    .window_jump      (window_jump),
    .window_scale     (window_scale),
    .table_index      (table_index),
    .table_word       (table_word),
    .table_entry      (table_entry),
    .trim_value       (trim_value),
    .accumulator      (accumulator),
    .band             (band),
    .trim             (trim),
    .ready            (ready),
    .locked           (locked),
    .mode             (mode),
    .loss_of_lock     (loss_of_lock),
    .gear             (gear),
    .cal_done         (cal_done),
    .cal_fail         (cal_fail)
  );

  sequencer control (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .enable           (enable),
    .hold_enable      (hold_enable),
    .calibrate        (calibrate),
    .skip_calibration (skip_calibration),
    .divide           (divide),
    .band_write       (band_write),
    .band_value       (wdata[4:0]),
    .start_gear       (start_gear),
    .code_write       (code_write),
    .window_jump      (window_jump),
    .locked           (locked),
    .hold_request     (hold_request),
    .reengage         (reengage),
    .reengage_late    (reengage_late),
    .code             (code),
    .accumulator      (accumulator),
    .frozen_code      (frozen_code),
    .search_band      (search_band),
    .search_done      (search_done),
    .search_fail      (search_fail),
    .near_band        (near_band),
    .other_band       (other_band),
    .other_valid      (other_valid),
    .search_active    (search_active),
    .count_busy       (count_busy),
    .count_done       (count_done),
    .count            (count),
    .table_index      (table_index),
    .table_word       (table_word),
    .table_entry      (table_entry),
    .search_start     (search_start),
    .search_clear     (search_clear),
    .monitor_start    (monitor_start),
    .count_error      (count_error),
    .run              (run),
    .hold             (hold),
    .calibrating      (calibrating),
    .lock_hold_enable (lock_hold_enable),
    .load             (sequence_load),
    .load_value       (sequence_value),
    .load_gear        (sequence_gear),
    .freeze           (freeze),
    .hop_pending      (hop_pending),
    .band             (band),
    .band_next        (band_next),
    .p                (p),
    .ext              (ext),
    .reload           (reload),
    .cp_en            (cp_en),
    .ready            (ready),
    .mode             (mode),
    .cal_done         (cal_done),
    .cal_fail         (cal_fail)
  );

  band_search search (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .clear       (search_clear),
    .start       (search_start),
    .count_done  (count_done),
    .count       (count),
    .active      (search_active),
    .band        (search_band),
    .count_start (search_count_start),
    .long_window (search_long_window),
    .done        (search_done),
    .fail        (search_fail),
    .near_band   (near_band),
    .other_band  (other_band),
    .other_valid (other_valid)
  );

  frequency_counter counter (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .fb_clk      (fb_clk),
    .clear       (search_clear),
    .start       (search_count_start || monitor_start),
    .long_window (search_long_window || !search_active),
    .busy        (count_busy),
    .done        (count_done),
    .count       (count)
  );

  gain_trim gain (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .band_next   (band_next),
    .write       (trim_write),
    .write_entry (wdata[12:8]),
    .write_value (wdata[3:0]),
    .read_entry  (trim_entry),
    .read_value  (trim_value),
    .trim        (trim)
  );

  integrator integral (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .run          (run && !hop_pending),
    .late         (bb_late),
    .load         (load),
    .load_value   (sequence_load ? sequence_value : wdata),
    .load_gear    (sequence_load ? sequence_gear : gear),
    .regear       (lock_regear && !hop_pending),
    .regear_late  (reengage_late),
    .window_jump  (flag ? window_jump : 4'd0),
    .freeze       (freeze),
    .accumulator  (accumulator),
    .code         (code),
    .gear         (gear),
    .frozen_code  (frozen_code),
    .reversed     (),
    .reversing    (reversing)
  );

  lock_detect lock (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .run          (run),
    .hold         (hold),
    .hold_enable  (lock_hold_enable),
    .window_scale (window_scale),
    .gear         (gear),
    .late         (bb_late),
    .flag         (flag),
    .load         (load),
    .reversing    (reversing),
    .at_end       (at_end),
    .count_error  (count_error),
    .clear_loss   (clear_loss),
    .locked       (locked),
    .loss_of_lock (loss_of_lock),
    .regear       (lock_regear),
    .hold_request (hold_request)
  );

  hold_monitor monitor (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .hold          (hold),
    .win_early     (win_early),
    .win_late      (win_late),
    .debounce      (debounce),
    .reengage      (reengage),
    .reengage_late (reengage_late)
  );

endmodule
