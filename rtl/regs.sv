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
  output logic        calibrate,
  output logic        skip_calibration,
  output logic [4:0]  divide,
  output logic        band_write,
  output logic        code_write,
  output logic        trim_write,
  output logic [4:0]  trim_entry,
  output logic        clear_loss,
  output logic [3:0]  debounce,
  output logic [1:0]  wtrim,
  output logic [2:0]  start_gear,
  output logic [3:0]  window_jump,
  output logic [1:0]  window_scale,
  output logic [3:0]  table_index,
  output logic        table_word,
  input  logic [15:0] table_entry,
  input  logic [3:0]  trim_value,
  input  logic [15:0] accumulator,
  input  logic [4:0]  band,
  input  logic [3:0]  trim,
  input  logic        ready,
  input  logic        locked,
  input  logic [1:0]  mode,
  input  logic        loss_of_lock,
  input  logic [2:0]  gear,
  input  logic        cal_done,
  input  logic        cal_fail
);

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_DIVN = 4'h1;
  localparam logic [3:0] ADDR_STATUS = 4'h2;
  localparam logic [3:0] ADDR_BAND = 4'h3;
  localparam logic [3:0] ADDR_CODE = 4'h4;
  localparam logic [3:0] ADDR_TRIM = 4'h5;
  localparam logic [3:0] ADDR_LOOP = 4'h6;
  localparam logic [3:0] ADDR_TABLE_INDEX = 4'h7;
  localparam logic [3:0] ADDR_TABLE = 4'h8;

  logic [4:0]  ratio;
  logic [4:0]  ratio_clamped;
  logic [4:0]  table_ratio;
  logic [15:0] read_value;

  assign band_write = we && addr == ADDR_BAND;
  assign code_write = we && addr == ADDR_CODE;
  assign trim_write = we && addr == ADDR_TRIM;
  assign clear_loss = we && addr == ADDR_STATUS && wdata[4];
  assign calibrate = we && addr == ADDR_CTRL && wdata[2] && wdata[0];

  // N from 8 to 16
  assign ratio = wdata[4:0];
  assign ratio_clamped = ratio < 5'd8 ? 5'd8 : (ratio > 5'd16 ? 5'd16 : ratio);
  assign table_ratio = 5'd8 + {1'b0, table_index};

  always_comb begin
    case (addr)
      ADDR_CTRL:        read_value = {12'd0, skip_calibration, 1'b0, hold_enable, enable};
      ADDR_DIVN:        read_value = {11'd0, divide};
      ADDR_STATUS:      read_value = {6'd0, cal_fail, cal_done, gear, loss_of_lock, mode, locked, ready};
      ADDR_BAND:        read_value = {4'd0, trim, 3'd0, band};
      ADDR_CODE:        read_value = accumulator;
      ADDR_TRIM:        read_value = {3'd0, trim_entry, 4'd0, trim_value};
      ADDR_LOOP:        read_value = {1'b0, window_scale, window_jump, start_gear, wtrim, debounce};
      ADDR_TABLE_INDEX: read_value = {7'd0, table_word, 3'd0, table_ratio};
      ADDR_TABLE:       read_value = table_entry;
      default:          read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      hold_enable <= 1'b0;
      skip_calibration <= 1'b0;
      divide <= 5'd16;
      trim_entry <= 5'd0;
      debounce <= 4'd6;
      wtrim <= 2'd1;
      start_gear <= 3'd0;
      window_jump <= 4'd4;
      window_scale <= 2'd0;
      table_index <= 4'd0;
      table_word <= 1'b0;
      rdata <= 16'd0;
    end else begin
      rdata <= read_value;

      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            enable <= wdata[0];
            hold_enable <= wdata[1];
            skip_calibration <= wdata[3];
          end
          ADDR_DIVN: divide <= ratio_clamped;
          ADDR_TRIM: trim_entry <= wdata[12:8];
          ADDR_LOOP: begin
            debounce <= wdata[3:0] < 4'd3 ? 4'd3 : wdata[3:0];
            wtrim <= wdata[5:4];
            start_gear <= wdata[8:6] > 3'd4 ? 3'd4 : wdata[8:6];
            window_jump <= wdata[12:9];
            window_scale <= wdata[14:13];
          end
          ADDR_TABLE_INDEX: begin
            table_index <= 4'(ratio_clamped - 5'd8);
            table_word <= wdata[8];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
