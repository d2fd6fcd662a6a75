`timescale 1ns/1ps

module brefab_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bb_late,
  input  logic        win_early,
  input  logic        win_late,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [4:0]  band,
  output logic [7:0]  code,
  output logic [3:0]  trim,
  output logic [3:0]  p,
  output logic        ext,
  output logic        reload,
  output logic        cp_en,
  output logic [1:0]  wtrim,
  output logic        oe,
  output logic        ready,
  output logic        locked,
  output logic [1:0]  mode,
  output logic        loss_of_lock,
  output logic [15:0] rdata
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        flag;

  logic        enable;
  logic        hold_enable;
  logic [3:0]  debounce;
  logic [2:0]  start_gear;
  logic        code_write;
  logic        clear_loss;
  logic [15:0] accumulator;
  logic [2:0]  gear;
  logic        run;
  logic        hold;
  logic        start;
  logic        resume;
  logic        reengage;
  logic        lock_regear;
  logic        hold_request;

  // reset asserted at once, released on the second ref edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  assign flag = win_early | win_late;
  assign oe = ready;

  regs registers (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .addr         (addr),
    .wdata        (wdata),
    .we           (we),
    .rdata        (rdata),
    .enable       (enable),
    .hold_enable  (hold_enable),
    .band         (band),
    .trim         (trim),
    .p            (p),
    .ext          (ext),
    .debounce     (debounce),
    .wtrim        (wtrim),
    .start_gear   (start_gear),
    .code_write   (code_write),
    .clear_loss   (clear_loss),
    .accumulator  (accumulator),
    .ready        (ready),
    .locked       (locked),
    .mode         (mode),
    .loss_of_lock (loss_of_lock),
    .gear         (gear)
  );

  sequencer control (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .enable       (enable),
    .hold_enable  (hold_enable),
    .locked       (locked),
    .hold_request (hold_request),
    .reengage     (reengage),
    .run          (run),
    .hold         (hold),
    .start        (start),
    .resume       (resume),
    .reload       (reload),
    .cp_en        (cp_en),
    .ready        (ready),
    .mode         (mode)
  );

  integrator integral (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .run          (run),
    .locked       (locked),
    .late         (bb_late),
    .start        (start),
    .start_gear   (start_gear),
    .regear       (lock_regear | resume),
    .freeze       (hold_request),
    .preset       (code_write),
    .preset_value (wdata),
    .accumulator  (accumulator),
    .code         (code),
    .gear         (gear)
  );

  lock_detect lock (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .run          (run),
    .hold         (hold),
    .hold_enable  (hold_enable),
    .gear         (gear),
    .late         (bb_late),
    .flag         (flag),
    .clear_loss   (clear_loss),
    .locked       (locked),
    .loss_of_lock (loss_of_lock),
    .regear       (lock_regear),
    .hold_request (hold_request)
  );

  hold_monitor monitor (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .hold         (hold),
    .flag         (flag),
    .debounce     (debounce),
    .reengage     (reengage)
  );

endmodule
