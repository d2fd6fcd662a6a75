`timescale 1ns/1ps

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       hold,
  input  logic       hold_enable,
  input  logic [1:0] window_scale,
  input  logic [2:0] gear,
  input  logic       late,
  input  logic       flag,
  input  logic       load,
  input  logic       reversing,
  input  logic       at_end,
  input  logic       count_error,
  input  logic       clear_loss,
  output logic       locked,
  output logic       loss_of_lock,
  output logic       regear,
  output logic       hold_request
);

  localparam logic [2:0] GEAR_LOCK = 3'd3;
  localparam logic [2:0] GEAR_FINE = 3'd4;
  // window flags in a row that no catch-up after a load or a hop lasts (measured, with margin)
  localparam logic [7:0] FLAG_STREAK_LIMIT = 8'd160;

  logic [7:0] window_count;
  logic [8:0] late_count;
  logic [1:0] flag_run;
  logic [2:0] loss_run;
  logic [7:0] hold_count;
  logic [7:0] flag_streak;
  logic       flagged;
  logic       overshot;

  logic [7:0] window_last;
  logic [8:0] late_low;
  logic [8:0] late_high;
  logic       searching;
  logic       tracking;
  logic [8:0] late_total;
  logic       window_done;
  logic       lose;
  logic       counting;
  logic       overshoot;

  // lock window of 32, 64, 128 or 256 cycles, with a quarter to three quarters late
  assign window_last = 8'((9'd32 << window_scale) - 9'd1);
  assign late_low = 9'd8 << window_scale;
  assign late_high = 9'd24 << window_scale;

  always_comb begin
    searching = run && !locked && gear >= GEAR_LOCK;
    tracking = run && locked;
    late_total = late_count + {8'd0, late};
    window_done = searching && !flag && window_count == window_last;

    // flags count toward loss once the code has overshot since its last load, so that the catch-up
    // after a load or a hold trip is not taken for a loss, and at once while the code sits at an end
    // of the DAC with the flags pointing past it, where no catch-up can come; a run of flags longer
    // than any catch-up loses lock whatever the code did
    // a reversal after the window has flagged since the last load shows the code past the lock code
    // and back; one before, or with, the first flag is the first decisions after a load falling
    // either side of a phase that starts near zero, as after a band hop whose landing is a few LSB off
    overshoot = reversing && flagged;
    counting = flag && (overshot || overshoot || at_end);
    lose = (tracking && counting && loss_run == 3'd7)
           || (tracking && flag && flag_streak == FLAG_STREAK_LIMIT - 8'd1)
           || (count_error && (tracking || hold));
    regear = tracking && ((flag && flag_run == 2'd2) || lose);
    hold_request = tracking && !regear && hold_enable && gear == GEAR_FINE && hold_count == window_last;
  end

  // lock window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= 8'd0;
      late_count <= 9'd0;
    end else if (!searching || flag || window_done) begin
      window_count <= 8'd0;
      late_count <= 9'd0;
    end else begin
      window_count <= window_count + 8'd1;
      late_count <= late_total;
    end
  end

  // lock state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      locked <= 1'b0;
    else if (!run && !hold)
      locked <= 1'b0;
    else if (window_done && late_total >= late_low && late_total <= late_high)
      locked <= 1'b1;
    else if (lose)
      locked <= 1'b0;
  end

  // flag runs and hold count in tracking
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_run <= 2'd0;
      loss_run <= 3'd0;
      hold_count <= 8'd0;
      flag_streak <= 8'd0;
    end else begin
      if (tracking && flag && !lose)
        flag_run <= (flag_run == 2'd3) ? flag_run : flag_run + 2'd1;
      else
        flag_run <= 2'd0;

      if (tracking && counting && !lose)
        loss_run <= loss_run + 3'd1;
      else if (!tracking || !flag || lose)
        loss_run <= 3'd0;

      if (tracking && flag && !lose)
        flag_streak <= flag_streak + 8'd1;
      else
        flag_streak <= 8'd0;

      if (tracking && !regear && !hold_request && hold_enable && gear == GEAR_FINE)
        hold_count <= hold_count + 8'd1;
      else
        hold_count <= 8'd0;
    end
  end

  // flags and overshoot since the integrator's last load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flagged <= 1'b0;
      overshot <= 1'b0;
    end else if (load) begin
      flagged <= 1'b0;
      overshot <= 1'b0;
    end else if (run) begin
      flagged <= flagged || flag;
      overshot <= overshot || overshoot;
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
