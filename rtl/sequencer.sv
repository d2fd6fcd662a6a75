`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       hold_enable,
  input  logic       locked,
  input  logic       hold_request,
  input  logic       reengage,
  output logic       run,
  output logic       hold,
  output logic       start,
  output logic       resume,
  output logic       reload,
  output logic       cp_en,
  output logic       ready,
  output logic [1:0] mode
);

  typedef enum logic [2:0] {
    BIAS   = 3'd0,
    OFF    = 3'd1,
    RELOAD = 3'd2,
    SETTLE = 3'd3,
    TRACK  = 3'd4,
    HOLD   = 3'd5
  } state_t;

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_TRACK = 2'd1;
  localparam logic [1:0] MODE_HOLD = 2'd2;

  state_t     state;
  state_t     next_state;
  logic [3:0] bias_count;

  always_comb begin
    run = state == TRACK;
    hold = state == HOLD;
    start = state == OFF && enable;
    resume = hold && enable && (reengage || !hold_enable);

    next_state = state;
    case (state)
      BIAS:   if (bias_count == 4'd15) next_state = OFF;
      OFF:    if (enable) next_state = RELOAD;
      RELOAD: next_state = SETTLE;
      SETTLE: next_state = TRACK;
      TRACK:  if (hold_request) next_state = HOLD;
      HOLD:   if (resume) next_state = TRACK;
      default: next_state = BIAS;
    endcase
    if (state != BIAS && !enable)
      next_state = OFF;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      bias_count <= 4'd0;
    end else begin
      state <= next_state;
      if (state == BIAS)
        bias_count <= bias_count + 4'd1;
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reload <= 1'b0;
      cp_en <= 1'b0;
      ready <= 1'b0;
      mode <= MODE_OFF;
    end else begin
      reload <= next_state == RELOAD;
      cp_en <= next_state == TRACK || next_state == HOLD;
      ready <= (next_state == TRACK || next_state == HOLD) && (ready || locked);
      case (next_state)
        RELOAD, SETTLE, TRACK: mode <= MODE_TRACK;
        HOLD:                  mode <= MODE_HOLD;
        default:               mode <= MODE_OFF;
      endcase
    end
  end

endmodule
