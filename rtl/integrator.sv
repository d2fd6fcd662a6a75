`timescale 1ns/1ps

module integrator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        locked,
  input  logic        late,
  input  logic        start,
  input  logic [2:0]  start_gear,
  input  logic        regear,
  input  logic        freeze,
  input  logic        preset,
  input  logic [15:0] preset_value,
  output logic [15:0] accumulator,
  output logic [7:0]  code,
  output logic [2:0]  gear
);

  localparam logic [2:0] GEAR_COARSE = 3'd0;
  localparam logic [2:0] GEAR_QUARTER = 3'd1;
  localparam logic [2:0] GEAR_FINE = 3'd4;
  localparam logic [7:0] HALF = 8'h80;

  logic [3:0]  decisions;
  logic        reversed_once;
  logic        previous_late;
  logic        have_previous;
  logic [12:0] block_sum;
  logic [4:0]  block_count;
  logic [7:0]  block_mean;

  logic [15:0] step;
  logic [16:0] sum;
  logic [16:0] difference;
  logic [15:0] stepped;
  logic        reversal;
  logic        step_down;
  logic        averaging;
  logic        block_done;
  logic [12:0] block_total;
  logic [7:0]  mean_now;
  logic [7:0]  frozen_code;

  // step of 256 >> 2 * gear in 1/256 LSB
  always_comb begin
    case (gear)
      3'd0:    step = 16'd256;
      3'd1:    step = 16'd64;
      3'd2:    step = 16'd16;
      3'd3:    step = 16'd4;
      default: step = 16'd1;
    endcase
  end

  assign sum = {1'b0, accumulator} + {1'b0, step};
  assign difference = {1'b0, accumulator} - {1'b0, step};
  assign stepped = late ? (sum[16] ? 16'hffff : sum[15:0]) : (difference[16] ? 16'h0000 : difference[15:0]);

  // the dac takes the accumulator rounded to whole codes, so a fraction of one half sits
  // exactly on the threshold between two codes, where the finer gear starts
  assign code = (accumulator[15:8] == 8'hff) ? 8'hff : accumulator[15:8] + {7'd0, accumulator[7]};

  assign reversal = have_previous && (late != previous_late);
  // the 1 LSB gear is left only at its second sign reversal, so that a preset code far from the
  // lock code is walked all the way before the finer gears, which recover only about 5 LSB
  assign step_down = (gear < GEAR_FINE)
                     && ((gear != GEAR_COARSE && decisions == 4'd15) || (reversal && reversed_once));

  // block average of the applied code over 32 locked cycles of the finest gear; the block starts
  // with the hold count, so the block that ends on the hold request is the one frozen
  assign averaging = run && locked && (gear == GEAR_FINE);
  assign block_done = averaging && (block_count == 5'd31);
  assign block_total = block_sum + {5'd0, code};
  assign mean_now = 8'((block_total + 13'd16) >> 5);
  assign frozen_code = block_done ? mean_now : block_mean;

  // accumulator and gear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= 16'h8000;
      gear <= GEAR_COARSE;
      decisions <= 4'd0;
      reversed_once <= 1'b0;
      previous_late <= 1'b0;
      have_previous <= 1'b0;
    end else if (preset) begin
      accumulator <= preset_value;
    end else if (freeze) begin
      accumulator <= {frozen_code, 8'h00};
    end else if (start || regear) begin
      gear <= start ? (start_gear > GEAR_FINE ? GEAR_FINE : start_gear) : GEAR_QUARTER;
      decisions <= 4'd0;
      reversed_once <= 1'b0;
      have_previous <= 1'b0;
      if (run)
        accumulator <= stepped;
    end else if (run) begin
      if (step_down) begin
        accumulator <= {stepped[15:8], HALF};
        gear <= gear + 3'd1;
        decisions <= 4'd0;
        reversed_once <= 1'b0;
        have_previous <= 1'b0;
      end else begin
        accumulator <= stepped;
        decisions <= (gear == GEAR_FINE) ? 4'd0 : decisions + 4'd1;
        reversed_once <= reversed_once | reversal;
        previous_late <= late;
        have_previous <= 1'b1;
      end
    end
  end

  // block average
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_sum <= 13'd0;
      block_count <= 5'd0;
      block_mean <= 8'd0;
    end else if (!averaging) begin
      block_sum <= 13'd0;
      block_count <= 5'd0;
    end else if (block_done) begin
      block_sum <= 13'd0;
      block_count <= 5'd0;
      block_mean <= mean_now;
    end else begin
      block_sum <= block_total;
      block_count <= block_count + 5'd1;
    end
  end

endmodule
