`timescale 1ns/1ps

module integrator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        late,
  input  logic        load,
  input  logic [15:0] load_value,
  input  logic [2:0]  load_gear,
  input  logic        regear,
  input  logic        regear_late,
  input  logic [3:0]  window_jump,
  input  logic        freeze,
  output logic [15:0] accumulator,
  output logic [7:0]  code,
  output logic [2:0]  gear,
  output logic [7:0]  frozen_code,
  output logic        reversed,
  output logic        reversing
);

  localparam logic [2:0] GEAR_COARSE = 3'd0;
  localparam logic [2:0] GEAR_QUARTER = 3'd1;
  localparam logic [2:0] GEAR_FINE = 3'd4;
  localparam logic [3:0] ONE_SIGN_LIMIT = 4'd12;

  logic [3:0]  decisions;
  logic        reversed_once;
  logic        previous_late;
  logic        have_previous;
  logic [3:0]  one_sign;
  logic        reversed_seen;
  logic [15:0] history [0:7];
  logic [18:0] history_total;
  logic [30:0] parity_history;
  logic [4:0]  parity_ones;

  logic [15:0] step;
  logic [16:0] sum;
  logic [16:0] difference;
  logic [15:0] stepped;
  logic        reversal;
  logic [3:0]  one_sign_next;
  logic        crossing;
  logic        step_down;
  logic        step_up;
  logic [18:0] history_sum;
  logic [15:0] mean;
  logic [5:0]  odd_codes;
  logic [5:0]  present_codes;
  logic [7:0]  other_code;
  logic        rounded_up;
  logic [15:0] regear_base;
  logic [16:0] regear_up;
  logic [16:0] regear_down;
  logic [15:0] regeared;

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

  // the dac takes the accumulator rounded to whole codes
  function automatic logic [7:0] rounded(input logic [15:0] value);
    rounded = (value[15:8] == 8'hff) ? 8'hff : value[15:8] + {7'd0, value[7]};
  endfunction

  // the same rounding written out: Icarus announces a function's unknown result at time 0, and
  // d_cosim then drives the code pins at the unknown level until the first reference edge
  assign code = (accumulator[15:8] == 8'hff) ? 8'hff : accumulator[15:8] + {7'd0, accumulator[7]};

  // gear changes
  assign reversal = have_previous && (late != previous_late);
  assign reversed = reversed_seen || (run && reversal);
  assign reversing = run && reversal;
  // one-sided decisions are counted from the first code change of the present run: a fine gear
  // needs up to 8, 32 or 128 decisions to reach the next code threshold, and a noiseless loop
  // decides one way all that time, so only decisions past a threshold show that the lock code
  // lies further on
  assign crossing = rounded(stepped) != code;
  assign one_sign_next = (reversal || !have_previous || one_sign == 4'd0) ? {3'd0, crossing}
                         : (one_sign == 4'hf ? one_sign : one_sign + 4'd1);
  assign step_up = (gear != GEAR_COARSE) && (one_sign_next == ONE_SIGN_LIMIT);
  // 16 decisions alone do not step down, because a code that walks one way for 16 decisions
  // has not reached the lock code yet
  assign step_down = (gear < GEAR_FINE) && !step_up
                     && ((reversal && reversed_once)
                         || (gear != GEAR_COARSE && decisions == 4'd15 && (reversal || reversed_once)));

  // three flags in tracking move the code by the window's worth toward the flag, in half LSB,
  // as a hold trip does, so that a drift the fine gears could not follow is caught at once
  assign regear_base = run ? stepped : accumulator;
  assign regear_up = {1'b0, regear_base} + {6'd0, window_jump, 7'd0};
  assign regear_down = {1'b0, regear_base} - {6'd0, window_jump, 7'd0};
  assign regeared = regear_late ? (regear_up[16] ? 16'hffff : regear_up[15:0])
                                : (regear_down[16] ? 16'h0000 : regear_down[15:0]);

  // mean of the last 8 values since the last step or load, the present decision included;
  // history_total holds the sum of the 8 history words, so that the mean takes one add and one
  // subtract in the cycle and not a sum of eight words
  assign history_sum = history_total + {3'd0, stepped} - {3'd0, history[7]};
  assign mean = history_sum[18:3];

  // accumulator and gear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= 16'h8000;
      gear <= GEAR_COARSE;
      decisions <= 4'd0;
      reversed_once <= 1'b0;
      previous_late <= 1'b0;
      have_previous <= 1'b0;
      one_sign <= 4'd0;
      reversed_seen <= 1'b0;
      for (int slot = 0; slot < 8; slot++)
        history[slot] <= 16'h8000;
      history_total <= {16'h8000, 3'd0};
    end else if (load) begin
      accumulator <= load_value;
      gear <= load_gear > GEAR_FINE ? GEAR_FINE : load_gear;
      decisions <= 4'd0;
      reversed_once <= 1'b0;
      have_previous <= 1'b0;
      one_sign <= 4'd0;
      reversed_seen <= 1'b0;
      for (int slot = 0; slot < 8; slot++)
        history[slot] <= load_value;
      history_total <= {load_value, 3'd0};
    end else if (freeze) begin
      accumulator <= {frozen_code, 8'h00};
    end else if (regear) begin
      gear <= GEAR_QUARTER;
      decisions <= 4'd0;
      reversed_once <= 1'b0;
      have_previous <= 1'b0;
      one_sign <= 4'd0;
      accumulator <= regeared;
      for (int slot = 0; slot < 8; slot++)
        history[slot] <= regeared;
      history_total <= {regeared, 3'd0};
    end else if (run) begin
      reversed_seen <= reversed_seen | reversal;
      if (step_down || step_up) begin
        accumulator <= step_down ? mean : stepped;
        gear <= step_down ? gear + 3'd1 : gear - 3'd1;
        decisions <= 4'd0;
        reversed_once <= 1'b0;
        have_previous <= 1'b0;
        one_sign <= 4'd0;
        for (int slot = 0; slot < 8; slot++)
          history[slot] <= step_down ? mean : stepped;
        history_total <= step_down ? {mean, 3'd0} : {stepped, 3'd0};
      end else begin
        accumulator <= stepped;
        decisions <= (decisions == 4'd15) ? decisions : decisions + 4'd1;
        reversed_once <= reversed_once | reversal;
        previous_late <= late;
        have_previous <= 1'b1;
        one_sign <= one_sign_next;
        history[0] <= stepped;
        for (int slot = 1; slot < 8; slot++)
          history[slot] <= history[slot - 1];
        history_total <= history_sum;
      end
    end
  end

  // codes applied over the last 32 cycles; in the finest gear the accumulator moves at most
  // 1/8 LSB in 32 cycles, so they take two neighbouring values, told apart by their lowest bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      parity_history <= 31'd0;
      parity_ones <= 5'd0;
    end else begin
      parity_history <= {parity_history[29:0], code[0]};
      parity_ones <= parity_ones + {4'd0, code[0]} - {4'd0, parity_history[30]};
    end
  end

  // code applied most often, the higher one on a tie
  assign rounded_up = accumulator[7];
  assign odd_codes = {1'b0, parity_ones} + {5'd0, code[0]};
  assign present_codes = code[0] ? odd_codes : 6'd32 - odd_codes;
  assign other_code = rounded_up ? code - 8'd1 : (code == 8'hff ? code : code + 8'd1);
  assign frozen_code = (present_codes > 6'd16 || (present_codes == 6'd16 && code > other_code))
                       ? code : other_code;

endmodule
