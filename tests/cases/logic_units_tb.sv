`timescale 1ns/1ps

module logic_units_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb_late = 1'b0;
  logic        win_early = 1'b0;
  logic        win_late = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0;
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
  logic [15:0] rdata;

  brefab_ctrl dut (.*);

  // integrator alone
  logic        unit_run = 1'b0;
  logic        unit_late = 1'b0;
  logic        unit_start = 1'b0;
  logic [2:0]  unit_start_gear = 3'd0;
  logic        unit_preset = 1'b0;
  logic [15:0] unit_preset_value = 16'h0;
  logic [15:0] unit_accumulator;
  logic [2:0]  unit_gear;

  integrator unit (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .run          (unit_run),
    .locked       (1'b0),
    .late         (unit_late),
    .start        (unit_start),
    .start_gear   (unit_start_gear),
    .regear       (1'b0),
    .freeze       (1'b0),
    .preset       (unit_preset),
    .preset_value (unit_preset_value),
    .accumulator  (unit_accumulator),
    .code         (),
    .gear         (unit_gear)
  );

  always #10 ref_clk = ~ref_clk;

  integer failures = 0;
  integer cases = 0;
  integer cycle;
  integer count;
  integer reload_cycle;
  integer cp_en_cycle;
  integer phase;
  integer high_codes;
  integer history [0:31];
  integer history_count;
  integer history_sum;
  logic   ok;
  logic   lost;
  logic [7:0]  previous_code;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // sum of the last 32 codes recorded in history
  function automatic integer history_total();
    history_total = 0;
    for (int slot = 0; slot < 32; slot = slot + 1)
      history_total = history_total + history[slot];
  endfunction

  task automatic begin_case(input string name);
    cases = cases + 1;
    $display("case %s", name);
  endtask

  // inputs change at the falling edge, half a cycle clear of the sampling edge
  task automatic cycles(input integer n);
    repeat (n) @(negedge ref_clk);
  endtask

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    @(negedge ref_clk);
    value = rdata;
  endtask

  task automatic restart();
    @(negedge ref_clk);
    rst_n = 1'b0;
    bb_late = 1'b0;
    win_early = 1'b0;
    win_late = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(20);
  endtask

  // alternate decisions until locked or n cycles pass
  task automatic track_until_locked(input integer n);
    count = 0;
    while (!locked && count < n) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
      count = count + 1;
    end
  endtask

  logic [15:0] value;

  initial begin
    // integrator: 16 decisions a gear, fraction to one half at the step
    begin_case("gear_ladder_count");
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    unit_preset_value = 16'h8000;
    unit_preset = 1'b1;
    cycles(1);
    unit_preset = 1'b0;
    unit_start_gear = 3'd0;
    unit_start = 1'b1;
    cycles(1);
    unit_start = 1'b0;
    unit_late = 1'b1;
    unit_run = 1'b1;
    cycles(20);
    check(unit_gear == 3'd0 && unit_accumulator == 16'h9400, "gear 0 holds through 20 decisions of one sign");
    unit_late = 1'b0;
    cycles(1);
    check(unit_gear == 3'd0 && unit_accumulator == 16'h9300, "first reversal keeps gear 0");
    unit_late = 1'b1;
    cycles(1);
    check(unit_gear == 3'd1 && unit_accumulator == 16'h9480, "second reversal steps to 1/4 with fraction one half");
    cycles(16);
    check(unit_gear == 3'd2 && unit_accumulator == 16'h9880, "1/4 gear adds 4 LSB in 16 decisions");
    cycles(16);
    check(unit_gear == 3'd3 && unit_accumulator == 16'h9980, "1/16 gear carries into the integer part");
    cycles(16);
    check(unit_gear == 3'd4 && unit_accumulator == 16'h9980, "1/64 gear adds 0.25 LSB, then one half");
    cycles(40);
    check(unit_gear == 3'd4 && unit_accumulator == 16'h99a8, "1/256 gear stays, 1/256 LSB a decision");

    begin_case("gear_ladder_reversal");
    unit_run = 1'b0;
    unit_start_gear = 3'd1;
    unit_start = 1'b1;
    cycles(1);
    unit_start = 1'b0;
    unit_run = 1'b1;
    unit_late = 1'b1;
    cycles(1);
    unit_late = 1'b0;
    cycles(1);
    check(unit_gear == 3'd1, "first reversal keeps the gear");
    unit_late = 1'b1;
    cycles(1);
    check(unit_gear == 3'd2 && unit_accumulator[7:0] == 8'h80, "second reversal steps down");
    unit_run = 1'b0;

    begin_case("saturation");
    unit_preset_value = 16'hff40;
    unit_preset = 1'b1;
    cycles(1);
    unit_preset = 1'b0;
    unit_start_gear = 3'd0;
    unit_start = 1'b1;
    cycles(1);
    unit_start = 1'b0;
    unit_late = 1'b1;
    unit_run = 1'b1;
    cycles(3);
    check(unit_accumulator == 16'hffff, "saturates at 255.996");
    unit_run = 1'b0;
    unit_preset_value = 16'h00c0;
    unit_preset = 1'b1;
    cycles(1);
    unit_preset = 1'b0;
    unit_start = 1'b1;
    cycles(1);
    unit_start = 1'b0;
    unit_late = 1'b0;
    unit_run = 1'b1;
    cycles(3);
    check(unit_accumulator == 16'h0000, "saturates at 0");
    unit_run = 1'b0;

    // registers
    begin_case("register_reset_values");
    restart();
    read(4'h0, value); check(value == 16'h0000, "CTRL reset");
    read(4'h1, value); check(value == 16'd16, "DIVN reset 16");
    read(4'h2, value); check(value == 16'h0000, "STATUS reset");
    read(4'h3, value); check(value == 16'd16, "BAND reset 16");
    read(4'h4, value); check(value == 16'h8000, "CODE reset 128.0");
    read(4'h5, value); check(value == 16'd8, "TRIM reset 8");
    read(4'h6, value); check(value == 16'h0016, "LOOP reset debounce 6, wtrim 1, gear 0");
    read(4'h7, value); check(value == 16'h0000, "unused address reads 0");
    check(band == 5'd16 && trim == 4'd8 && p == 4'd0 && ext == 1'b0 && wtrim == 2'd1, "outputs follow reset values");

    begin_case("divider_ratio");
    for (count = 5; count <= 20; count = count + 1) begin
      write(4'h1, 16'(count));
      read(4'h1, value);
      ok = (count < 8) ? (value == 16'd8 && ext && p == 4'd0)
         : (count < 16) ? (value == 16'(count) && ext && p == 4'(count - 8))
         : (value == 16'd16 && !ext && p == 4'd0);
      check(ok, $sformatf("N = %0d gives p %0d ext %0d", count, p, ext));
    end

    begin_case("loop_register_clamps");
    write(4'h6, 16'h01f1);
    read(4'h6, value);
    check(value == 16'h0133, "debounce below 3 reads 3, gear above 4 reads 4");
    check(wtrim == 2'd3, "wtrim follows LOOP");

    // sequencer: bias wait, one-cycle reload, pump two edges later
    begin_case("start_sequence");
    @(negedge ref_clk);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(1);
    write(4'h0, 16'h0001);
    reload_cycle = -1;
    cp_en_cycle = -1;
    count = 0;
    for (cycle = 3; cycle < 40; cycle = cycle + 1) begin
      @(negedge ref_clk);
      if (reload) count = count + 1;
      if (reload && reload_cycle < 0) reload_cycle = cycle;
      if (cp_en && cp_en_cycle < 0) cp_en_cycle = cycle;
    end
    check(reload_cycle >= 18, $sformatf("reload after the bias wait (cycle %0d)", reload_cycle));
    check(count == 1, "reload lasts one cycle");
    check(cp_en_cycle == reload_cycle + 2, "cp_en rises two edges after reload");
    check(mode == 2'd1 && !ready && !oe, "acquiring, not ready");

    // lock with alternating decisions, hold disabled
    begin_case("lock_alternating");
    restart();
    write(4'h4, 16'h8000);
    write(4'h0, 16'h0001);
    track_until_locked(300);
    check(locked, "locks with 16 late decisions in 32");
    check(dut.gear >= 3'd3, "lock comes from the 1/64 gear on");
    cycles(1);
    check(ready && oe, "ready and oe one cycle after lock");
    for (cycle = 0; cycle < 100; cycle = cycle + 1) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
    end
    check(mode == 2'd1 && locked, "no hold while hold is disabled");

    begin_case("no_lock_all_late");
    restart();
    write(4'h6, 16'h00d6);
    write(4'h4, 16'h2000);
    write(4'h0, 16'h0001);
    bb_late = 1'b1;
    cycles(150);
    check(!locked && dut.gear == 3'd4, "32 late decisions in 32 never lock");

    begin_case("no_lock_with_flags");
    restart();
    write(4'h0, 16'h0001);
    count = 0;
    for (cycle = 0; cycle < 300; cycle = cycle + 1) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
      win_early = (cycle % 20) == 0;
      if (locked) count = count + 1;
    end
    win_early = 1'b0;
    check(count == 0, "a window flag every 20 cycles prevents lock");

    // the lock code moves by half an LSB when lock is declared, so a freeze that took a block
    // begun before lock would differ from the mean of the locked cycles; the 1/64 start gear
    // lets lock fall anywhere in a block of the finest gear
    begin_case("hold_freeze_after_lock");
    restart();
    write(4'h6, 16'h00d6);
    write(4'h4, 16'h8280);
    write(4'h0, 16'h0003);
    phase = 0;
    history_count = 0;
    cycle = 0;
    while (mode != 2'd2 && cycle < 400) begin
      @(negedge ref_clk);
      if (mode == 2'd1 && cp_en)
        phase = phase + 4 * code - (locked ? 521 : 523);
      bb_late = phase < 0;
      if (mode == 2'd1 && locked) begin
        history[history_count % 32] = code;
        history_count = history_count + 1;
      end
      cycle = cycle + 1;
    end
    check(mode == 2'd2, "hold entered after the lock code moved");
    history_sum = history_total();
    check(history_count >= 32 && code == (history_sum + 16) / 32,
          $sformatf("frozen code %0d is the mean of the 32 locked cycles (%0d/32)", code, history_sum));

    // hold freeze takes the block mean of the applied code; the bench stands in for a
    // loop whose zero-error code is 130.75, so the code dwells on 131 and visits 130
    // while the accumulator hunts at the 130.5 threshold, below the integer 131
    begin_case("hold_freeze_block_mean");
    restart();
    write(4'h6, 16'h0116);
    write(4'h4, 16'h8280);
    write(4'h0, 16'h0003);
    phase = 0;
    high_codes = 0;
    history_count = 0;
    cycle = 0;
    while (mode != 2'd2 && cycle < 400) begin
      @(negedge ref_clk);
      if (mode == 2'd1 && cp_en)
        phase = phase + 4 * code - 523;
      bb_late = phase < 0;
      if (code == 8'd130) high_codes = high_codes + 1;
      if (mode == 2'd1) begin
        history[history_count % 32] = code;
        history_count = history_count + 1;
      end
      cycle = cycle + 1;
    end
    check(mode == 2'd2, "hold entered");
    history_sum = history_total();
    check(history_count >= 32 && code == (history_sum + 16) / 32,
          $sformatf("frozen code is the mean of the last 32 applied codes (%0d/32)", history_sum));
    check(code == 8'd131, $sformatf("frozen code is the block mean 131 (got %0d)", code));
    check(high_codes > 0, $sformatf("the code alternated with 130 before hold (%0d cycles)", high_codes));
    previous_code = code;
    ok = 1'b1;
    for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
      @(negedge ref_clk);
      bb_late = cycle[0];
      if (code != previous_code || mode != 2'd2) ok = 1'b0;
    end
    check(ok, "code unchanged for 200 cycles of hold");

    // hold monitor: debounce 6
    begin_case("hold_reengage_debounce_6");
    win_late = 1'b1;
    cycles(5);
    win_late = 1'b0;
    cycles(2);
    check(mode == 2'd2, "5 flags keep hold");
    win_late = 1'b1;
    cycles(6);
    win_late = 1'b0;
    check(mode == 2'd1 && dut.gear == 3'd1, "6 flags re-engage tracking in the 1/4 gear");
    check(dut.accumulator >= 16'h82c0 && dut.accumulator <= 16'h8340, "tracking resumes from the frozen code");
    cycle = 0;
    while (mode != 2'd2 && cycle < 400) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
      cycle = cycle + 1;
    end
    check(mode == 2'd2 && !loss_of_lock, "ladders down and holds again");

    begin_case("hold_reengage_debounce_3");
    write(4'h6, 16'h0113);
    win_early = 1'b1;
    cycles(2);
    win_early = 1'b0;
    cycles(1);
    check(mode == 2'd2, "2 flags keep hold");
    win_early = 1'b1;
    cycles(3);
    win_early = 1'b0;
    check(mode == 2'd1, "3 flags re-engage with debounce 3");

    // case 6: three flags in tracking fall back to the 1/4 gear, no loss of lock
    begin_case("tracking_regear_without_loss");
    restart();
    write(4'h0, 16'h0001);
    track_until_locked(300);
    cycle = 0;
    while (dut.gear != 3'd4 && cycle < 100) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
      cycle = cycle + 1;
    end
    check(locked && dut.gear == 3'd4, "locked in the 1/256 gear");
    lost = 1'b0;
    for (count = 0; count < 5; count = count + 1) begin
      bb_late = 1'b1;
      win_late = 1'b1;
      cycles(3);
      check(dut.gear == 3'd1, "third flag returns to the 1/4 gear");
      win_late = 1'b0;
      for (cycle = 0; cycle < 40; cycle = cycle + 1) begin
        @(negedge ref_clk);
        bb_late = ~bb_late;
        if (loss_of_lock || !locked) lost = 1'b1;
      end
    end
    check(!lost, "loss of lock never declared over five bursts of three flags");
    $display("regear_loss_of_lock = %0d", lost);

    begin_case("loss_of_lock");
    win_late = 1'b1;
    cycles(7);
    check(locked && !loss_of_lock, "7 flags keep lock");
    cycles(1);
    win_late = 1'b0;
    check(!locked && loss_of_lock && dut.gear == 3'd1, "8 flags lose lock, sticky bit set");
    read(4'h2, value);
    check(value[4] == 1'b1 && value[1] == 1'b0, "STATUS shows loss of lock");
    write(4'h2, 16'h0010);
    read(4'h2, value);
    check(value[4] == 1'b0 && !loss_of_lock, "writing one clears the sticky bit");
    track_until_locked(300);
    check(locked, "relocks after loss of lock");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
