`timescale 1ns/1ps

module integrator_pins (
  input  logic clk,
  output logic code0, code1, code2, code3, code4, code5, code6, code7
);

  logic       reset_n;
  logic [7:0] code;

  // reset from a flop on the first edge, as brefab_ctrl resets it, so the code is unknown until then
  always_ff @(posedge clk)
    reset_n <= 1'b0;

  integrator unit (
    .clk(clk), .rst_n(reset_n), .run(1'b0), .late(1'b0), .load(1'b0), .load_value(16'h0),
    .load_gear(3'd0), .regear(1'b0), .regear_late(1'b0), .window_jump(4'd0), .freeze(1'b0),
    .accumulator(), .code(code), .gear(), .frozen_code(), .reversed()
  );

  assign {code7, code6, code5, code4, code3, code2, code1, code0} = code;

endmodule
