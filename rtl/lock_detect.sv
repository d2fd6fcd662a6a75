`timescale 1ns/1ps

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       hold,
  input  logic       hold_enable,
  input  logic [2:0] gear,
  input  logic       late,
  input  logic       flag,
  input  logic       clear_loss,
  output logic       locked,
  output logic       loss_of_lock,
  output logic       regear,
  output logic       hold_request
);

  localparam logic [2:0] GEAR_LOCK = 3'd3;
  localparam logic [2:0] GEAR_FINE = 3'd4;

  logic [4:0] window_count;
  logic [5:0] late_count;
  logic [2:0] flag_run;
  logic [4:0] hold_count;

  logic       searching;
  logic       tracking;
  logic [5:0] late_total;
  logic       window_done;
  logic       lose;

  always_comb begin
    searching = run && !locked && gear >= GEAR_LOCK;
    tracking = run && locked;
    late_total = late_count + {5'd0, late};
    window_done = searching && !flag && window_count == 5'd31;

    // three flags in a row fall back to the 1/4 gear, eight lose lock
    lose = tracking && flag && flag_run == 3'd7;
    regear = tracking && flag && (flag_run == 3'd2 || flag_run == 3'd7);
    hold_request = tracking && !regear && hold_enable && gear == GEAR_FINE && hold_count == 5'd31;
  end

  // lock window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= 5'd0;
      late_count <= 6'd0;
    end else if (!searching || flag || window_done) begin
      window_count <= 5'd0;
      late_count <= 6'd0;
    end else begin
      window_count <= window_count + 5'd1;
      late_count <= late_total;
    end
  end

  // lock state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      locked <= 1'b0;
    else if (!run && !hold)
      locked <= 1'b0;
    else if (window_done && late_total >= 6'd8 && late_total <= 6'd24)
      locked <= 1'b1;
    else if (lose)
      locked <= 1'b0;
  end

  // flag run and hold count in tracking
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_run <= 3'd0;
      hold_count <= 5'd0;
    end else begin
      if (tracking && flag && !lose)
        flag_run <= flag_run + 3'd1;
      else
        flag_run <= 3'd0;

      if (tracking && !regear && !hold_request && hold_enable && gear == GEAR_FINE)
        hold_count <= hold_count + 5'd1;
      else
        hold_count <= 5'd0;
    end
  end

  // sticky loss of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (lose)
      loss_of_lock <= 1'b1;
    else if (clear_loss)
      loss_of_lock <= 1'b0;
  end

endmodule
