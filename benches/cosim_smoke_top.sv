`timescale 1ns/1ps

module cosim_smoke_top (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       bb_late,
  input  logic       win_early,
  input  logic       win_late,
  output logic [4:0] band,
  output logic [7:0] code,
  output logic [3:0] trim,
  output logic [3:0] p,
  output logic       ext,
  output logic       reload,
  output logic       cp_en,
  output logic [1:0] wtrim,
  output logic       oe,
  output logic       ready,
  output logic       locked,
  output logic [1:0] mode,
  output logic       loss_of_lock
);

  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic [3:0]  step;
  logic        fb_clk;
  logic        cal_done;
  logic        cal_fail;

  // no frequency count here, and calibration is skipped
  assign fb_clk = 1'b0;

  brefab_ctrl dut (.*);

  // preset writes after reset: LOOP, BAND, CODE 132.5, DIVN 12, CTRL enable, hold and skip calibration
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 4'd0;
      addr <= 4'd0;
      wdata <= 16'd0;
      we <= 1'b0;
    end else begin
      we <= 1'b0;
      if (step != 4'd15)
        step <= step + 4'd1;
      case (step)
        4'd4: begin addr <= 4'h6; wdata <= 16'h0016; we <= 1'b1; end
        4'd5: begin addr <= 4'h3; wdata <= 16'd12; we <= 1'b1; end
        4'd6: begin addr <= 4'h4; wdata <= 16'h8480; we <= 1'b1; end
        4'd7: begin addr <= 4'h1; wdata <= 16'd12; we <= 1'b1; end
        4'd8: begin addr <= 4'h0; wdata <= 16'h000b; we <= 1'b1; end
        default: ;
      endcase
    end
  end

endmodule
