`timescale 1ns/1ps

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        hold_enable,
  output logic [4:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  p,
  output logic        ext,
  output logic [3:0]  debounce,
  output logic [1:0]  wtrim,
  output logic [2:0]  start_gear,
  output logic        code_write,
  output logic        clear_loss,
  input  logic [15:0] accumulator,
  input  logic        ready,
  input  logic        locked,
  input  logic [1:0]  mode,
  input  logic        loss_of_lock,
  input  logic [2:0]  gear
);

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_DIVN = 4'h1;
  localparam logic [3:0] ADDR_STATUS = 4'h2;
  localparam logic [3:0] ADDR_BAND = 4'h3;
  localparam logic [3:0] ADDR_CODE = 4'h4;
  localparam logic [3:0] ADDR_TRIM = 4'h5;
  localparam logic [3:0] ADDR_LOOP = 4'h6;

  logic [4:0]  ratio;
  logic [4:0]  ratio_clamped;
  logic [15:0] read_value;

  assign code_write = we && addr == ADDR_CODE;
  assign clear_loss = we && addr == ADDR_STATUS && wdata[4];

  // N = 16 + p with ext low, 8 + p with ext high
  assign ratio = wdata[4:0];
  assign ratio_clamped = ratio < 5'd8 ? 5'd8 : (ratio > 5'd16 ? 5'd16 : ratio);

  always_comb begin
    case (addr)
      ADDR_CTRL:   read_value = {14'd0, hold_enable, enable};
      ADDR_DIVN:   read_value = {11'd0, ext ? 5'd8 + {1'b0, p} : 5'd16 + {1'b0, p}};
      ADDR_STATUS: read_value = {8'd0, gear, loss_of_lock, mode, locked, ready};
      ADDR_BAND:   read_value = {11'd0, band};
      ADDR_CODE:   read_value = accumulator;
      ADDR_TRIM:   read_value = {12'd0, trim};
      ADDR_LOOP:   read_value = {7'd0, start_gear, wtrim, debounce};
      default:     read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      hold_enable <= 1'b0;
      p <= 4'd0;
      ext <= 1'b0;
      band <= 5'd16;
      trim <= 4'd8;
      debounce <= 4'd6;
      wtrim <= 2'd1;
      start_gear <= 3'd0;
      rdata <= 16'd0;
    end else begin
      rdata <= read_value;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            enable <= wdata[0];
            hold_enable <= wdata[1];
          end
          ADDR_DIVN: begin
            ext <= ratio_clamped < 5'd16;
            p <= ratio_clamped < 5'd16 ? 4'(ratio_clamped - 5'd8) : 4'(ratio_clamped - 5'd16);
          end
          ADDR_BAND: band <= wdata[4:0];
          ADDR_TRIM: trim <= wdata[3:0];
          ADDR_LOOP: begin
            debounce <= wdata[3:0] < 4'd3 ? 4'd3 : wdata[3:0];
            wtrim <= wdata[5:4];
            start_gear <= wdata[8:6] > 3'd4 ? 3'd4 : wdata[8:6];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
