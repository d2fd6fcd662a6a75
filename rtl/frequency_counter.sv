`timescale 1ns/1ps

module frequency_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       clear,
  input  logic       start,
  input  logic       long_window,
  output logic       busy,
  output logic       done,
  output logic [9:0] count
);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    GATE  = 2'd1,
    DRAIN = 2'd2,
    ARM   = 2'd3
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic       gate;
  logic [1:0] acknowledge_sync;
  logic       acknowledged;

  logic [1:0] gate_sync;
  logic       counting;
  logic [9:0] fb_count;

  assign busy = state != IDLE;

  // reference side: open the gate for 64 or 256 cycles, then wait until the fb side has stopped.
  // a drain that timed out on a stalled fb leaves the fb side counting, so the gate opens only once
  // the acknowledge is low; otherwise the old count runs on into the new one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= 8'd0;
      gate <= 1'b0;
      acknowledge_sync <= 2'b00;
      acknowledged <= 1'b0;
      done <= 1'b0;
      count <= 10'd0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], counting};
      done <= 1'b0;
      if (clear) begin
        state <= IDLE;
        gate <= 1'b0;
      end else case (state)
        IDLE:
          if (start && !acknowledge_sync[1]) begin
            state <= GATE;
            gate <= 1'b1;
            timer <= long_window ? 8'd255 : 8'd63;
            acknowledged <= 1'b0;
          end else if (start) begin
            state <= ARM;
            timer <= 8'd31;
          end
        // a count still held on the fb side reads as a dead fb
        ARM:
          if (!acknowledge_sync[1]) begin
            state <= GATE;
            gate <= 1'b1;
            timer <= long_window ? 8'd255 : 8'd63;
            acknowledged <= 1'b0;
          end else if (timer == 8'd0) begin
            state <= IDLE;
            done <= 1'b1;
            count <= 10'd0;
          end else begin
            timer <= timer - 8'd1;
          end
        GATE: begin
          acknowledged <= acknowledged | acknowledge_sync[1];
          if (timer == 8'd0) begin
            state <= DRAIN;
            gate <= 1'b0;
            timer <= 8'd31;
          end else begin
            timer <= timer - 8'd1;
          end
        end
        // a dead fb clock never answers, so the count reads 0 then
        DRAIN:
          if (!acknowledged || !acknowledge_sync[1] || timer == 8'd0) begin
            state <= IDLE;
            done <= 1'b1;
            count <= (acknowledged && !acknowledge_sync[1]) ? fb_count : 10'd0;
          end else begin
            timer <= timer - 8'd1;
          end
      endcase
    end
  end

  // fb side: count edges while the synchronised gate is open; the count is still
  // once the acknowledge falls, and the reference side reads it only then
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync <= 2'b00;
      counting <= 1'b0;
      fb_count <= 10'd0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      counting <= gate_sync[1];
      if (gate_sync[1] && !counting)
        fb_count <= 10'd1;
      else if (gate_sync[1] && fb_count != 10'h3ff)
        fb_count <= fb_count + 10'd1;
    end
  end

endmodule
