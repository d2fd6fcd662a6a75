`timescale 1ns/1ps

module logic_reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb_late = 1'b1;
  logic        win_early = 1'b0;
  logic        win_late = 1'b1;
  logic        fb_clk = 1'b0;
  logic [3:0]  addr = 4'h2;
  logic [15:0] wdata = 16'h00a5;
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

  // copy of code with bit 0 forced unknown, so the counter is seen to work
  logic [7:0]  planted_code;
  assign planted_code = {code[7:1], 1'bx};

  brefab_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;
  always #9 fb_clk = ~fb_clk;

  initial begin
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #5;
    $display("output band %b", band);
    $display("output code %b", code);
    $display("output trim %b", trim);
    $display("output p %b", p);
    $display("output ext %b", ext);
    $display("output reload %b", reload);
    $display("output cp_en %b", cp_en);
    $display("output wtrim %b", wtrim);
    $display("output oe %b", oe);
    $display("output ready %b", ready);
    $display("output locked %b", locked);
    $display("output mode %b", mode);
    $display("output loss_of_lock %b", loss_of_lock);
    $display("output cal_done %b", cal_done);
    $display("output cal_fail %b", cal_fail);
    $display("output rdata %b", rdata);
    $display("planted code %b", planted_code);
    $display("done");
    $finish;
  end

endmodule
