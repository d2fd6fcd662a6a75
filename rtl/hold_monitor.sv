`timescale 1ns/1ps

module hold_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       win_early,
  input  logic       win_late,
  input  logic [3:0] debounce,
  output logic       reengage,
  output logic       reengage_late
);

  logic [3:0] flag_run;
  logic       flag;

  assign flag = win_early | win_late;
  assign reengage = hold && flag && (flag_run + 4'd1 >= debounce);
  assign reengage_late = win_late && !win_early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      flag_run <= 4'd0;
    else if (!hold || !flag || reengage)
      flag_run <= 4'd0;
    else
      flag_run <= flag_run + 4'd1;
  end

endmodule
