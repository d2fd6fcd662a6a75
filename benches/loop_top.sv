`timescale 1ns/1ps

// bench logic around brefab_ctrl for the closed transistor loop: reference generator,
// power-on reset, preset register writes and a per-cycle log; control pins leave
// inverted because each passes one kit inverter on its way to the pll
module loop_top #(
  parameter int  BAND = 16,
  parameter int  CODE = 32768,
  parameter int  TRIM = -1,
  parameter int  DIVN = 16,
  parameter int  LOOP = 70,
  parameter real PERIOD = 20.0,
  parameter real START_STEP = -1.0,
  parameter real HOLD_STEP = 0.1,
  parameter int  HOLD_CYCLES = 10,
  parameter int  AFTER_STEP = 52
) (
  input  logic ref_clk,
  input  logic bb_late,
  input  logic win_early,
  input  logic win_late,
  input  logic fb_clk,
  output logic ref_src,
  output logic done,
  output logic oe_n,
  output logic cp_en_n,
  output logic reload_n,
  output logic ext_n,
  output logic p0_n, p1_n, p2_n, p3_n,
  output logic band0_n, band1_n, band2_n, band3_n, band4_n,
  output logic code0_n, code1_n, code2_n, code3_n, code4_n, code5_n, code6_n, code7_n,
  output logic trim0_n, trim1_n, trim2_n, trim3_n,
  output logic wtrim0_n, wtrim1_n
);

  logic        rst_n = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [4:0]  band;
  logic [7:0]  code;
  logic [3:0]  trim;
  logic [3:0]  p;
  logic        ext;
  logic        reload;
  logic        cp_en;
  logic [1:0]  wtrim;
  logic        oe;
  logic        ready;
  logic        locked;
  logic [1:0]  mode;
  logic        loss_of_lock;
  logic        cal_done;
  logic        cal_fail;
  logic [15:0] rdata;

  brefab_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .bb_late(bb_late), .win_early(win_early),
    .win_late(win_late), .fb_clk(fb_clk), .addr(addr), .wdata(wdata), .we(we), .band(band), .code(code),
    .trim(trim), .p(p), .ext(ext), .reload(reload), .cp_en(cp_en), .wtrim(wtrim), .oe(oe),
    .ready(ready), .locked(locked), .mode(mode), .loss_of_lock(loss_of_lock), .cal_done(cal_done),
    .cal_fail(cal_fail), .rdata(rdata)
  );

  assign {oe_n, cp_en_n, reload_n, ext_n} = ~{oe, cp_en, reload, ext};
  assign {p3_n, p2_n, p1_n, p0_n} = ~p;
  assign {band4_n, band3_n, band2_n, band1_n, band0_n} = ~band;
  assign {code7_n, code6_n, code5_n, code4_n, code3_n, code2_n, code1_n, code0_n} = ~code;
  assign {trim3_n, trim2_n, trim1_n, trim0_n} = ~trim;
  assign {wtrim1_n, wtrim0_n} = ~wtrim;

  // reference: a phase step of START_STEP ns on the edge that enables the pump,
  // and HOLD_STEP ns once hold has lasted HOLD_CYCLES cycles
  real shift = 0.0;
  initial begin
    ref_src = 1'b0;
    #(PERIOD / 2);
    forever begin
      ref_src = 1'b1;
      #(PERIOD / 2);
      ref_src = 1'b0;
      #(PERIOD / 2 + shift);
      shift = 0.0;
    end
  end

  // reset, then the preset writes, then enable with hold and without calibration; the trim
  // goes into the gain table's entry for the preset band
  int cycle = 0;
  int hold_cycles = 0;
  int after_step = 0;
  bit started = 0;
  bit stepped = 0;
  int log;
  initial log = $fopen("loop_logic.log", "w");
  initial done = 1'b0;

  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    we <= 1'b0;
    case (cycle)
      3: rst_n <= 1'b1;
      6: begin addr <= 4'h6; wdata <= 16'(LOOP); we <= 1'b1; end
      // a negative TRIM leaves the gain trim table's own entry for the band
      7: if (TRIM >= 0) begin addr <= 4'h5; wdata <= 16'((BAND << 8) | TRIM); we <= 1'b1; end
      8: begin addr <= 4'h3; wdata <= 16'(BAND); we <= 1'b1; end
      9: begin addr <= 4'h4; wdata <= 16'(CODE); we <= 1'b1; end
      10: begin addr <= 4'h1; wdata <= 16'(DIVN); we <= 1'b1; end
      11: begin addr <= 4'h0; wdata <= 16'h000b; we <= 1'b1; end
      default: ;
    endcase

    if (reload && !started) begin
      started <= 1;
      shift = START_STEP;
      $fwrite(log, "start_step %0d %.4f\n", cycle, $realtime);
    end
    if (mode == 2'd2)
      hold_cycles <= hold_cycles + 1;
    // the run ends once the step has been followed for AFTER_STEP cycles
    if (stepped)
      after_step <= after_step + 1;
    if (after_step == AFTER_STEP)
      done <= 1'b1;
    if (hold_cycles == HOLD_CYCLES && !stepped) begin
      stepped <= 1;
      shift = HOLD_STEP;
      $fwrite(log, "hold_step %0d %.4f\n", cycle, $realtime);
    end
    $fwrite(log, "cycle %0d %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, $realtime,
            mode, locked, loss_of_lock, dut.gear, code, dut.accumulator, bb_late, win_early,
            win_late, cp_en);
    $fflush(log);
  end

endmodule
