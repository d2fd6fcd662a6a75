`timescale 1ns/1ps

module logic_units_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bb_late = 1'b0;
  logic        win_early = 1'b0;
  logic        win_late = 1'b0;
  logic        fb_clk = 1'b0;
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
  logic        cal_done;
  logic        cal_fail;
  logic [15:0] rdata;

  brefab_ctrl dut (.*);

  // integrator alone
  logic        unit_run = 1'b0;
  logic        unit_late = 1'b0;
  logic        unit_load = 1'b0;
  logic [15:0] unit_load_value = 16'h0;
  logic [2:0]  unit_load_gear = 3'd0;
  logic [15:0] unit_accumulator;
  logic [2:0]  unit_gear;

  integrator unit (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .run          (unit_run),
    .late         (unit_late),
    .load         (unit_load),
    .load_value   (unit_load_value),
    .load_gear    (unit_load_gear),
    .regear       (1'b0),
    .regear_late  (1'b0),
    .window_jump  (4'd0),
    .freeze       (1'b0),
    .accumulator  (unit_accumulator),
    .code         (),
    .gear         (unit_gear),
    .frozen_code  (),
    .reversed     ()
  );

  // band search alone, against counts made from a table of band frequencies: band b runs at
  // search_top * 0.95^b of the target, and a 64-cycle count reads 64 ratio + search_bias
  // rounded down, so that a count's phase can tip a band either way
  logic       search_unit_start = 1'b0;
  logic       search_unit_done = 1'b0;
  logic [9:0] search_unit_count = 10'd0;
  logic       search_unit_count_start;
  logic       search_unit_long;
  logic       search_unit_finished;
  logic       search_unit_fail;
  logic [4:0] search_unit_band;
  logic [4:0] search_unit_near;
  logic [4:0] search_unit_other;
  logic       search_unit_other_valid;
  real        search_top = 1.0;
  real        search_bias = 0.0;
  integer     search_wait = 0;
  integer     search_counts = 0;

  band_search search_unit (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (search_unit_start),
    .count_done  (search_unit_done),
    .count       (search_unit_count),
    .active      (),
    .band        (search_unit_band),
    .count_start (search_unit_count_start),
    .long_window (search_unit_long),
    .done        (search_unit_finished),
    .fail        (search_unit_fail),
    .near_band   (search_unit_near),
    .other_band  (search_unit_other),
    .other_valid (search_unit_other_valid)
  );

  always @(negedge ref_clk) begin
    search_unit_done = 1'b0;
    if (search_unit_count_start) begin
      search_wait = 3;
      search_counts = search_counts + 1;
    end else if (search_wait == 1) begin
      search_wait = 0;
      search_unit_done = 1'b1;
      if (search_unit_long)
        search_unit_count = 10'($rtoi($floor(256.0 * search_top * (0.95 ** search_unit_band) + 0.5)));
      else
        search_unit_count = 10'($rtoi($floor(64.0 * search_top * (0.95 ** search_unit_band) + search_bias)));
    end else if (search_wait > 1) begin
      search_wait = search_wait - 1;
    end
  end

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
  integer lock_cycle;
  integer hold_cycle;
  integer frozen;
  logic   ok;
  logic   lost;
  logic   was_ready;
  logic [7:0]  previous_code;
  logic [4:0]  previous_band;
  logic [15:0] start_value;

  // plant of the slow-corner run: the phase held by the proportional path follows the code's
  // error with a lag of three cycles and reaches the samplers one cycle late, and the lock code
  // settles from 100.5 to 99.6 over the first 60 cycles, so the 1/16 gear hunts 100 and 101
  // before the code at 100 turns early, as in that run
  logic   strand_plant = 1'b0;
  integer strand_cycles;
  integer strand_code;
  real    strand_error;
  real    strand_lock;

  always @(negedge ref_clk) begin
    if (strand_plant) begin
      if (cp_en) begin
        strand_lock = 99.6 + 0.9 * $exp(-strand_cycles / 60.0);
        strand_error = strand_error + (strand_lock - strand_code - strand_error) / 3.0;
        strand_cycles = strand_cycles + 1;
      end
      strand_code = code;
      bb_late = strand_error > 0.0;
      win_late = strand_error >= 1.0;
      win_early = strand_error <= -1.0;
    end
  end

  // ring for calibration: frequency at code 128 falls by 5% a band from band_top, and the
  // code moves it by 0.075% an LSB; decisions and window flags follow the frequency error,
  // and fb runs at the ring frequency over N
  logic   ring_plant = 1'b0;
  logic   fb_stopped = 1'b0;
  real    band_top = 0.82;
  real    ring_error;
  integer ratio;

  // with power_law set, the frequency follows the ring current I_lsb (1416 + code) to the power
  // 1.16 instead, which gives the same 0.075% an LSB at code 128
  logic   power_law = 1'b0;

  function automatic real ring_ghz();
    if (power_law)
      ring_ghz = band_top * (0.95 ** band) * (((1416.0 + code) / 1544.0) ** 1.16);
    else
      ring_ghz = band_top * (0.95 ** band) * (1.0 + 0.00075 * (code - 128.0));
  endfunction

  assign ratio = ext ? 8 + p : 16 + p;

  always @(negedge ref_clk) begin
    if (ring_plant) begin
      ring_error = ring_ghz() / (0.05 * ratio) - 1.0;
      bb_late = ring_error < 0.0;
      win_late = ring_error <= -0.00075;
      win_early = ring_error >= 0.00075;
    end
  end

  initial begin
    forever begin
      if (ring_plant && !fb_stopped)
        #(ratio / ring_ghz() / 2.0) fb_clk = ~fb_clk;
      else
        #10 fb_clk = 1'b0;
    end
  end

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
    strand_plant = 1'b0;
    ring_plant = 1'b0;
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

  task automatic unit_load_with(input logic [15:0] load_value, input logic [2:0] load_gear);
    unit_run = 1'b0;
    unit_load_value = load_value;
    unit_load_gear = load_gear;
    unit_load = 1'b1;
    cycles(1);
    unit_load = 1'b0;
  endtask

  // calibration with the ring plant from enable until ready, failure or n cycles
  task automatic calibrate_until(input integer n);
    count = 0;
    was_ready = 1'b0;
    while (!cal_fail && !(ready && locked) && count < n) begin
      @(negedge ref_clk);
      if (ready && !cal_done) was_ready = 1'b1;
      count = count + 1;
    end
  endtask

  // calibration at N = 16 with the ring plant, then tracking without hold
  task automatic calibrate_tracking(input real top, input logic law);
    restart();
    band_top = top;
    power_law = law;
    ring_plant = 1'b1;
    write(4'h1, 16'd16);
    write(4'h0, 16'h0001);
    calibrate_until(30000);
  endtask

  // table entry for ratio n, word 0 the nearer band and 1 the other
  task automatic read_table(input integer n, input logic word, output logic [15:0] value);
    write(4'h7, 16'(n) | (16'(word) << 8));
    read(4'h8, value);
  endtask

  // one band search with the counts above: cycles until done, or fails the case
  task automatic search_with(input real top, input real bias);
    search_top = top;
    search_bias = bias;
    search_counts = 0;
    @(negedge ref_clk);
    search_unit_start = 1'b1;
    @(negedge ref_clk);
    search_unit_start = 1'b0;
    count = 0;
    while (!search_unit_finished && count < 2000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(search_unit_finished, "band search ends");
  endtask

  logic [15:0] value;
  logic [15:0] entry;
  logic [15:0] hop_accumulator;
  real         hop_before;
  real         hop_after;
  real         hop_expected;
  integer      variant;
  integer      resume;
  logic [4:0]  expected_band;

  initial begin
    // 1 LSB gear left at its second reversal, from the mean of the last 8 values
    begin_case("gear_ladder_rules");
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    unit_load_with(16'h8000, 3'd0);
    unit_late = 1'b1;
    unit_run = 1'b1;
    cycles(20);
    check(unit_gear == 3'd0 && unit_accumulator == 16'h9400, "gear 0 holds through 20 decisions of one sign");
    unit_late = 1'b0;
    cycles(1);
    check(unit_gear == 3'd0 && unit_accumulator == 16'h9300, "first reversal keeps gear 0");
    unit_late = 1'b1;
    cycles(1);
    check(unit_gear == 3'd1 && unit_accumulator == 16'h9200,
          $sformatf("second reversal steps to 1/4 from the mean 146.0 (got %h)", unit_accumulator));
    // 6 late and 10 early, one reversal: the 16th decision steps down
    cycles(6);
    unit_late = 1'b0;
    cycles(9);
    check(unit_gear == 3'd1, "15 decisions keep the 1/4 gear");
    cycles(1);
    check(unit_gear == 3'd2 && unit_accumulator == 16'h91e0,
          $sformatf("16 decisions with a reversal step down from the mean 145.875 (got %h)", unit_accumulator));

    begin_case("gear_step_up");
    // from 145.875 in the 1/16 gear the tenth late decision reaches code 147, and one-sided
    // decisions count from there
    unit_late = 1'b1;
    cycles(20);
    check(unit_gear == 3'd2, "20 decisions of one sign, 11 past the first code change, keep the 1/16 gear");
    cycles(1);
    check(unit_gear == 3'd1 && unit_accumulator == 16'h9330,
          $sformatf("the 12th past the code change steps back up to the 1/4 gear (got %h)", unit_accumulator));
    unit_load_with(16'h6400, 3'd4);
    unit_run = 1'b1;
    unit_late = 1'b0;
    cycles(40);
    check(unit_gear == 3'd4 && unit_accumulator == 16'h63d8, "the 1/256 gear keeps 40 early decisions short of a threshold");
    cycles(99);
    check(unit_gear == 3'd4, "the 1/256 gear keeps 11 early decisions past code 99");
    cycles(1);
    check(unit_gear == 3'd3 && unit_accumulator == 16'h6374,
          $sformatf("the 12th past code 99 steps the 1/256 gear up to 1/64 (got %h)", unit_accumulator));
    unit_load_with(16'h6400, 3'd3);
    unit_run = 1'b1;
    cycles(43);
    check(unit_gear == 3'd3, "the 1/64 gear walks 32 decisions to code 99 and 11 past it");
    cycles(1);
    check(unit_gear == 3'd2 && unit_accumulator == 16'h6350,
          $sformatf("the 12th past code 99 steps the 1/64 gear up to 1/16 (got %h)", unit_accumulator));
    cycles(25);
    check(unit_gear == 3'd1 && unit_accumulator == 16'h61c0, "one-sided decisions climb on to the 1/4 gear");
    cycles(13);
    check(unit_gear == 3'd0 && unit_accumulator == 16'h5e80, "and to the 1 LSB gear");
    cycles(4);
    check(unit_gear == 3'd0 && unit_accumulator[15:8] < 8'd96, "the code walks on at 1 LSB a decision");

    begin_case("gear_step_up_dither");
    // decisions that reverse at each code change, as at lock, never step a gear up
    unit_load_with(16'h6400, 3'd3);
    unit_run = 1'b1;
    unit_late = 1'b0;
    for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
      unit_late = unit_accumulator < 16'h6380;
      cycles(1);
    end
    check(unit_gear == 3'd4, $sformatf("decisions dithering about 99.5 reach the 1/256 gear (gear %0d)", unit_gear));

    begin_case("gear_step_after_16_with_reversal");
    unit_load_with(16'h6400, 3'd2);
    unit_run = 1'b1;
    for (cycle = 0; cycle < 15; cycle = cycle + 1) begin
      unit_late = cycle < 11;
      cycles(1);
    end
    check(unit_gear == 3'd2, "15 decisions with one reversal keep the 1/16 gear");
    cycles(1);
    check(unit_gear == 3'd3, "the 16th decision with one reversal steps down");

    // a load refills the history, so the step down after it stays near the loaded code
    begin_case("hop_load_alternating");
    unit_load_with(16'hbf66, 3'd1);
    unit_run = 1'b1;
    unit_late = 1'b1;
    cycles(7);
    unit_load_with(16'h6f00, 3'd1);
    unit_run = 1'b1;
    unit_late = 1'b1;
    count = 0;
    while (unit_gear == 3'd1 && count < 20) begin
      cycles(1);
      unit_late = ~unit_late;
      count = count + 1;
    end
    check(unit_gear == 3'd2, "alternating decisions step down at the second reversal");
    check(unit_accumulator >= 16'h6e00 && unit_accumulator <= 16'h7000,
          $sformatf("the step after a hop starts within 1 LSB of the loaded 111 (got %h)", unit_accumulator));

    begin_case("relock_load_alternating");
    unit_load_with(16'h3000, 3'd0);
    unit_run = 1'b1;
    unit_late = 1'b0;
    cycles(7);
    unit_load_with(16'hd200, 3'd0);
    unit_run = 1'b1;
    unit_late = 1'b1;
    count = 0;
    while (unit_gear == 3'd0 && count < 20) begin
      cycles(1);
      unit_late = ~unit_late;
      count = count + 1;
    end
    check(unit_gear == 3'd1, "alternating decisions leave the 1 LSB gear at the second reversal");
    check(unit_accumulator >= 16'hd100 && unit_accumulator <= 16'hd300,
          $sformatf("the step after a relock load starts within 1 LSB of the loaded 210 (got %h)", unit_accumulator));

    begin_case("gear_ladder_reversal");
    unit_load_with(16'h8000, 3'd1);
    unit_run = 1'b1;
    unit_late = 1'b1;
    cycles(1);
    unit_late = 1'b0;
    cycles(1);
    check(unit_gear == 3'd1, "first reversal keeps the gear");
    unit_late = 1'b1;
    cycles(1);
    check(unit_gear == 3'd2 && unit_accumulator == 16'h8010, "second reversal steps down to the mean");
    unit_run = 1'b0;

    begin_case("saturation");
    unit_load_with(16'hff40, 3'd0);
    unit_late = 1'b1;
    unit_run = 1'b1;
    cycles(3);
    check(unit_accumulator == 16'hffff, "saturates at 255.996");
    unit_load_with(16'h00c0, 3'd0);
    unit_late = 1'b0;
    unit_run = 1'b1;
    cycles(3);
    check(unit_accumulator == 16'h0000, "saturates at 0");
    unit_run = 1'b0;

    // band 12 runs 1% slow and its 64-cycle count reads 64, so the search ends on it; the long
    // counts of 12 and 13 are both slow, and band 11 is counted to complete the bracket
    begin_case("search_ends_slow_of_target");
    search_with(0.99 / (0.95 ** 12), 0.9);
    check(search_unit_near == 5'd12 && search_unit_other == 5'd11 && search_unit_other_valid && !search_unit_fail,
          $sformatf("nearer band 12, other band 11 (near %0d, other %0d, valid %0d)", search_unit_near,
                    search_unit_other, search_unit_other_valid));
    check(search_counts == 8, $sformatf("five short counts and three long ones (%0d)", search_counts));

    // band 12 runs 1% fast and its 64-cycle count reads 63, so the search ends on band 11
    begin_case("search_ends_fast_of_target");
    search_with(1.01 / (0.95 ** 12), -0.9);
    check(search_unit_near == 5'd12 && search_unit_other == 5'd13 && search_unit_other_valid && !search_unit_fail,
          $sformatf("nearer band 12, other band 13 (near %0d, other %0d, valid %0d)", search_unit_near,
                    search_unit_other, search_unit_other_valid));

    begin_case("search_brackets_at_band_31");
    search_with(0.99 / (0.95 ** 31), 0.9);
    check(search_unit_near == 5'd31 && search_unit_other == 5'd30 && search_unit_other_valid && !search_unit_fail,
          $sformatf("nearer band 31, other band 30 (near %0d, other %0d, valid %0d)", search_unit_near,
                    search_unit_other, search_unit_other_valid));
    search_with(1.01 / (0.95 ** 31), 0.0);
    check(search_unit_near == 5'd31 && !search_unit_other_valid && !search_unit_fail,
          "band 31 faster than the target has no other band");

    begin_case("search_exact_bracket");
    search_with(1.02 / (0.95 ** 7), 0.0);
    check(search_unit_near == 5'd7 && search_unit_other == 5'd8 && search_unit_other_valid && search_counts == 7,
          $sformatf("bracket 7 and 8 in seven counts (near %0d, other %0d, %0d counts)", search_unit_near,
                    search_unit_other, search_counts));
    search_with(0.9 / (0.95 ** 0), 0.0);
    check(search_unit_fail && search_unit_near == 5'd0 && !search_unit_other_valid,
          "band 0 10% slow fails with no other band");

    // registers
    begin_case("register_reset_values");
    restart();
    read(4'h0, value); check(value == 16'h0000, "CTRL reset");
    read(4'h1, value); check(value == 16'd16, "DIVN reset 16");
    read(4'h2, value); check(value == 16'h0000, "STATUS reset");
    read(4'h3, value); check(value == 16'h0a10, "BAND reset 16 with trim 10");
    read(4'h4, value); check(value == 16'h8000, "CODE reset 128.0");
    read(4'h5, value); check(value == 16'd11, "TRIM reset shows the entry of band 0");
    read(4'h6, value); check(value == 16'h0816, "LOOP reset debounce 6, wtrim 1, gear 0, jump 2 LSB");
    read(4'h7, value); check(value == 16'h0008, "TABLE index reset N = 8");
    read(4'h8, value); check(value == 16'h0000, "TABLE empty after reset");
    read(4'h9, value); check(value == 16'h0000, "unused address reads 0");
    check(band == 5'd16 && trim == 4'd10 && p == 4'd0 && ext == 1'b0 && wtrim == 2'd1, "outputs follow reset values");
    check(!cal_done && !cal_fail && mode == 2'd0, "no calibration after reset");

    begin_case("trim_table");
    write(4'h5, 16'h1003);
    write(4'h5, 16'h050c);
    read(4'h5, value);
    check(value == 16'h050c, "TRIM reads back the entry written last");
    check(trim == 4'd3, "trim follows the entry of band 16");
    write(4'h3, 16'd5);
    cycles(1);
    check(band == 5'd5 && trim == 4'd12, "trim follows the band");
    read(4'h3, value);
    check(value == 16'h0c05, "BAND reads the band and its trim");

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
    write(4'h0, 16'h0009);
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
    write(4'h0, 16'h0009);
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
    write(4'h0, 16'h0009);
    bb_late = 1'b1;
    cycles(150);
    check(!locked && dut.gear == 3'd0, "late decisions never lock and climb back to the 1 LSB gear");

    begin_case("no_lock_with_flags");
    restart();
    write(4'h0, 16'h0009);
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
    write(4'h0, 16'h000b);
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

    // hold freezes the code applied most often; the bench stands in for a loop whose
    // zero-error code is 130.75, so the code dwells on 131 and visits 130 while the
    // accumulator hunts at the 130.5 threshold, below the integer 131
    begin_case("hold_freeze_block_mean");
    restart();
    write(4'h6, 16'h0116);
    write(4'h4, 16'h8280);
    write(4'h0, 16'h000b);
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
    check(code == 8'd131, $sformatf("frozen code is the one applied most often, 131 (got %0d)", code));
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

    // three flags in tracking fall back to the 1/4 gear, no loss of lock
    begin_case("tracking_regear_without_loss");
    restart();
    write(4'h0, 16'h0009);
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
      start_value = dut.accumulator;
      bb_late = !count[0];
      win_late = !count[0];
      win_early = count[0];
      cycles(3);
      check(dut.gear == 3'd1, "third flag returns to the 1/4 gear");

      // the window jump of 2 LSB toward the flag, and three decisions' steps of at most 1/4 LSB
      value = count[0] ? start_value - dut.accumulator : dut.accumulator - start_value;
      check(value >= 16'd512 && value <= 16'd704,
            $sformatf("third flag moves the code by 2 LSB toward the flag (%0d/256)", value));
      win_early = 1'b0;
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


    // a hold trip moves the code once by the window's worth toward the flag
    begin_case("hold_trip_jump");
    restart();
    write(4'h6, 16'h0916);
    write(4'h4, 16'h8280);
    write(4'h0, 16'h000b);
    phase = 0;
    cycle = 0;
    while (mode != 2'd2 && cycle < 400) begin
      @(negedge ref_clk);
      if (mode == 2'd1 && cp_en)
        phase = phase + 4 * code - 523;
      bb_late = phase < 0;
      cycle = cycle + 1;
    end
    check(mode == 2'd2, "hold entered");
    frozen = code;
    win_late = 1'b1;
    cycles(6);
    win_late = 1'b0;
    check(mode == 2'd1 && dut.gear == 3'd1 && dut.accumulator == 16'(frozen * 256 + 512),
          $sformatf("late flags move the code from %0d up by 2 LSB (accumulator %h)", frozen, dut.accumulator));
    cycle = 0;
    while (mode != 2'd2 && cycle < 400) begin
      @(negedge ref_clk);
      bb_late = ~bb_late;
      cycle = cycle + 1;
    end
    check(mode == 2'd2, "holds again");
    frozen = code;
    write(4'h6, 16'h0b16);
    win_early = 1'b1;
    cycles(6);
    win_early = 1'b0;
    check(mode == 2'd1 && dut.accumulator == 16'(frozen * 256 - 640),
          $sformatf("early flags with a jump of 2.5 LSB move the code from %0d down (accumulator %h)",
                    frozen, dut.accumulator));
    check(!loss_of_lock, "no loss of lock at the trip");

    // window flags after a load do not count toward loss of lock until the code reverses
    begin_case("loss_needs_reversal");
    restart();
    write(4'h0, 16'h0009);
    track_until_locked(300);
    check(locked, "locked");
    write(4'h4, 16'h8400);
    bb_late = 1'b1;
    win_late = 1'b1;
    cycles(12);
    check(locked && !loss_of_lock, "12 flags after a load without a reversal keep lock");
    bb_late = 1'b0;
    cycles(7);
    check(locked && !loss_of_lock, "7 flags after the reversal keep lock");
    cycles(1);
    check(!locked && loss_of_lock, "the 8th flag after the reversal loses lock");
    win_late = 1'b0;

    // the slow-corner run: preset 108.49 in band 2, 1 LSB gear, lock code 99.6
    begin_case("slow_corner_strand");
    restart();
    write(4'h6, 16'h0816);
    write(4'h3, 16'd2);
    write(4'h4, 16'd27774);
    write(4'h1, 16'd16);
    strand_cycles = 0;
    strand_code = 108;
    strand_error = 0.0;
    strand_plant = 1'b1;
    write(4'h0, 16'h000b);
    lock_cycle = -1;
    hold_cycle = -1;
    for (cycle = 0; cycle < 250 && hold_cycle < 0; cycle = cycle + 1) begin
      @(negedge ref_clk);
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (mode == 2'd2) hold_cycle = cycle;
    end
    $display("strand_lock_cycle = %0d", lock_cycle);
    $display("strand_hold_cycle = %0d", hold_cycle);
    check(lock_cycle >= 0, "the slow-corner strand locks within the 250 cycles of that run");
    check(hold_cycle >= 0, "the slow-corner strand enters hold within 250 cycles");
    check(code == 8'd99 || code == 8'd100, $sformatf("hold code %0d next to the lock code 99.6", code));
    strand_plant = 1'b0;

    // band search from both ends of the range, lock in both bands, ready once the table is full
    begin_case("calibration_near_band_0");
    restart();
    band_top = 0.82;
    ring_plant = 1'b1;
    write(4'h1, 16'd16);
    write(4'h0, 16'h0003);
    cycles(30);
    check(mode == 2'd3 && !cp_en, "calibration runs with the pump off");
    calibrate_until(30000);
    check(cal_done && !cal_fail, $sformatf("calibration done after %0d cycles", count));
    check(!was_ready, "ready stays low during calibration");
    check(ready && oe && locked && p == 4'd0 && !ext, "ready once locked at N = 16");
    read_table(16, 1'b0, entry);
    check(entry[15] && entry[12:8] == 5'd0, $sformatf("N = 16 nearer band 0 (entry %h)", entry));
    check(entry[7:0] >= 8'd94 && entry[7:0] <= 8'd96, $sformatf("band 0 locks near code 95.3 (%0d)", entry[7:0]));
    read_table(16, 1'b1, entry);
    check(entry[15] && entry[12:8] == 5'd1, $sformatf("N = 16 other band 1 (entry %h)", entry));
    check(entry[7:0] >= 8'd162 && entry[7:0] <= 8'd164, $sformatf("band 1 locks near code 163 (%0d)", entry[7:0]));
    read_table(8, 1'b0, entry);
    check(entry[15] && entry[12:8] == 5'd14, $sformatf("N = 8 nearer band 14 (entry %h)", entry));
    previous_band = band;
    cycles(200);
    check(!loss_of_lock && locked && band == previous_band, "no count error or hop while locked");

    // relock from N = 8 to 16 takes the table entry with the divider reload
    begin_case("relock_8_to_16");
    write(4'h1, 16'd8);
    cycles(1);
    check(reload && band == 5'd14 && ext && p == 4'd0, "N = 8 loads band 14 with p and ext on the reload edge");
    cycles(2);
    count = 3;
    while (!locked && count < 1000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(locked && ready, $sformatf("locked at N = 8 after %0d cycles, ready held", count));
    cycles(100);
    read_table(16, 1'b0, entry);
    start_value = entry;
    read_table(8, 1'b0, entry);
    previous_code = code;
    @(negedge ref_clk);
    addr = 4'h1;
    wdata = 16'd16;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
    @(negedge ref_clk);
    check(reload && !ext && p == 4'd0 && band == start_value[12:8], "the write of N = 16 reloads with the new p, ext and band");
    frozen = int'(start_value[7:0]) + int'(previous_code) - int'(entry[7:0]);
    check(code == frozen, $sformatf("code %0d is the table's %0d shifted by the drift %0d", code, start_value[7:0],
                                    int'(previous_code) - int'(entry[7:0])));
    check(mode == 2'd1 && !cp_en && ready, "pump off for the reload, ready held");
    cycles(2);
    check(!locked, "lock cleared by the reload");
    count = 3;
    while (!locked && count < 1000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    $display("relock_cycles = %0d", count);
    check(locked && count < 300, $sformatf("relocked at N = 16 after %0d cycles", count));

    // a second DIVN write lands in the reload of the first, and the loop must end at the second N
    begin_case("divide_write_during_relock");
    read_table(12, 1'b0, entry);
    expected_band = entry[12:8];
    write(4'h1, 16'd8);
    write(4'h1, 16'd12);
    count = 0;
    while (!(locked && ratio == 12) && count < 1000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(ratio == 12 && band == expected_band, $sformatf("N = 12 in its band %0d after two writes (N = %0d, band %0d)",
                                                           expected_band, ratio, band));
    check(locked && ready && !loss_of_lock, $sformatf("locked at N = 12 after %0d cycles", count));

    // a DIVN write on the edge after enable lands in the reload from TABLE
    begin_case("divide_write_after_enable");
    write(4'h0, 16'h0000);
    cycles(4);
    read_table(10, 1'b0, entry);
    expected_band = entry[12:8];
    @(negedge ref_clk);
    addr = 4'h0;
    wdata = 16'h0001;
    we = 1'b1;
    @(negedge ref_clk);
    addr = 4'h1;
    wdata = 16'd10;
    @(negedge ref_clk);
    we = 1'b0;
    count = 0;
    while (!(locked && ratio == 10) && count < 1000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(ratio == 10 && band == expected_band, $sformatf("N = 10 in its band %0d (N = %0d, band %0d)",
                                                           expected_band, ratio, band));
    cycles(1);
    check(locked && ready, $sformatf("locked and ready at N = 10 after %0d cycles", count));

    // without calibration a DIVN write reloads the divider at the present band and code
    begin_case("divide_write_skip_calibration");
    restart();
    write(4'h3, 16'd9);
    write(4'h4, 16'h8000);
    write(4'h1, 16'd16);
    write(4'h0, 16'h0009);
    cycles(10);
    check(mode == 2'd1 && ratio == 16, "tracking at N = 16 without calibration");
    write(4'h1, 16'd12);
    count = 0;
    reload_cycle = -1;
    while (count < 10) begin
      @(negedge ref_clk);
      if (reload && reload_cycle < 0) reload_cycle = count;
      count = count + 1;
    end
    check(reload_cycle >= 0 && ratio == 12 && band == 5'd9 && mode == 2'd1,
          $sformatf("the write reloads N = 12 in band 9 (reload at %0d, N = %0d, band %0d)", reload_cycle, ratio, band));
    read(4'h1, value);
    check(value == 16'd12, "DIVN reads the applied N");

    begin_case("calibration_near_band_31");
    restart();
    band_top = 2.01;
    ring_plant = 1'b1;
    write(4'h1, 16'd8);
    write(4'h0, 16'h0003);
    calibrate_until(30000);
    check(cal_done && !cal_fail && ready && !was_ready, $sformatf("calibration done after %0d cycles", count));
    read_table(8, 1'b0, entry);
    check(entry[15] && entry[12:8] == 5'd31, $sformatf("N = 8 nearer band 31 (entry %h)", entry));
    read_table(8, 1'b1, entry);
    check(!entry[15], $sformatf("N = 8 has no other band, band 31 being faster than 400 MHz (entry %h)", entry));
    read_table(9, 1'b1, entry);
    check(entry[15] && entry[12:8] == 5'd30, $sformatf("N = 9 other band 30 (entry %h)", entry));
    read_table(16, 1'b0, entry);
    check(entry[15] && entry[12:8] == 5'd18, $sformatf("N = 16 nearer band 18 (entry %h)", entry));
    check(band == 5'd31 && ext && p == 4'd0, "locked at N = 8 in band 31");

    begin_case("recalibration");
    write(4'h0, 16'h0007);
    cycles(1);
    check(mode == 2'd3 && !ready && !oe && !cal_done, "a write of calibrate turns the output off and calibrates");
    read_table(8, 1'b0, entry);
    check(!entry[15], "the table is emptied");
    calibrate_until(30000);
    check(cal_done && ready && !was_ready && band == 5'd31, $sformatf("calibrated again after %0d cycles", count));

    // a restart of calibration during a bracket count of N = 11, by a calibrate write and by an
    // enable toggle, must not hand N = 11's bands to N = 8
    for (variant = 0; variant < 2; variant = variant + 1) begin
      begin_case(variant == 0 ? "calibrate_write_in_band_search" : "enable_toggle_in_band_search");
      restart();
      band_top = 0.82;
      ring_plant = 1'b1;
      write(4'h1, 16'd16);
      write(4'h0, 16'h0001);
      count = 0;
      while (!(dut.control.cal_ratio == 5'd11 && dut.search.state == 3'd2 && dut.search.phase == 2'd2
               && dut.counter.gate && dut.counter.timer == (variant == 0 ? 4 : 12)) && count < 30000) begin
        @(negedge ref_clk);
        count = count + 1;
      end
      check(count < 30000, "band search of N = 11 reaches the end of its upper bracket count");
      if (variant == 0) begin
        write(4'h0, 16'h0005);
      end else begin
        write(4'h0, 16'h0000);
        write(4'h0, 16'h0001);
      end
      calibrate_until(30000);
      check(cal_done && !cal_fail && ready, $sformatf("calibration restarted and done after %0d cycles", count));
      read_table(8, 1'b0, entry);
      check(entry[15] && entry[12:8] == 5'd14, $sformatf("N = 8 nearer band 14 (entry %h)", entry));
      read_table(11, 1'b0, entry);
      check(entry[15] && entry[12:8] == 5'd7 || entry[15] && entry[12:8] == 5'd8,
            $sformatf("N = 11 nearer band 7 or 8 (entry %h)", entry));
      ok = 1'b0;
      for (cycle = 0; cycle < 600; cycle = cycle + 1) begin
        @(negedge ref_clk);
        if (dut.count_busy) ok = 1'b1;
      end
      check(ok, "the frequency check runs after the restart");
      ring_plant = 1'b0;
    end

    // band 0 runs 7% below 800 MHz, so N = 16 has no band and calibration fails
    begin_case("calibration_unreachable");
    restart();
    band_top = 0.8 / 1.07;
    ring_plant = 1'b1;
    write(4'h1, 16'd8);
    write(4'h0, 16'h0003);
    calibrate_until(30000);
    check(cal_fail && !cal_done, $sformatf("calibration fails after %0d cycles", count));
    check(!was_ready && !ready && !oe, "ready never rises");
    cycles(300);
    check(!ready && !oe && mode == 2'd0 && !cp_en, "the failure holds with the pump and output off");
    read(4'h2, value);
    check(value[9] && !value[8], "STATUS shows cal_fail");
    ring_plant = 1'b0;

    // tracking hops to the other locked band when the code leaves 16 to 239
    begin_case("band_hop");
    calibrate_tracking(0.82, 1'b1);
    check(ready && band == 5'd0, "locked at N = 16 in band 0");
    read_table(16, 1'b0, entry);
    start_value = entry;
    read_table(16, 1'b1, entry);
    band_top = 0.82 * 1.085;
    count = 0;
    while (band == 5'd0 && count < 400) begin
      hop_accumulator = dut.accumulator;
      hop_before = ring_ghz();
      @(negedge ref_clk);
      count = count + 1;
    end
    hop_after = ring_ghz();
    hop_expected = int'(entry[7:0]) + (hop_accumulator / 256.0 - int'(start_value[7:0]))
                   * (1416.0 + int'(entry[7:0])) / (1416.0 + int'(start_value[7:0]));
    check(band == 5'd1 && code == 8'(int'(hop_expected + 0.5)) || band == 5'd1 && code == 8'(int'(hop_expected)),
          $sformatf("a rise of 8.5%% hops to band 1 at code %0.2f (band %0d code %0d)", hop_expected, band, code));
    check(dut.gear == 3'd1, "the hop restarts in the 1/4 gear");

    // the plant follows the current law, so the hop keeps the frequency within the rounding of the
    // two locked codes; moving by their difference alone lands 3.6 codes (0.27%) off here
    $display("hop_step_pct = %0.3f", 100.0 * (hop_after / hop_before - 1.0));
    check(hop_after / hop_before - 1.0 < 0.0012 && hop_before / hop_after - 1.0 < 0.0012,
          $sformatf("the hop keeps the frequency (%0.3f%% step)", 100.0 * (hop_after / hop_before - 1.0)));

    // locked in band 1 with band 2 as the other band; a slower ring takes the code past 239, and the
    // loop walks on to band 0, which calibration did not lock, at the code of the same frequency by the
    // ratio of the locked pair (the plant's bands are 5% apart everywhere, so the pair's ratio holds)
    begin_case("neighbour_hop");
    calibrate_tracking(0.86, 1'b0);
    read_table(16, 1'b1, entry);
    check(ready && band == 5'd1 && entry[12:8] == 5'd2, $sformatf("locked at N = 16 in band %0d, other band %0d",
                                                                  band, entry[12:8]));
    band_top = 0.86 * 0.85;
    count = 0;
    while (band == 5'd1 && count < 600) begin
      hop_before = ring_ghz();
      @(negedge ref_clk);
      count = count + 1;
    end
    hop_after = ring_ghz();
    $display("neighbour_hop_step_pct = %0.3f", 100.0 * (hop_after / hop_before - 1.0));
    check(band == 5'd0 && dut.gear == 3'd1 && hop_after / hop_before - 1.0 < 0.003
          && hop_before / hop_after - 1.0 < 0.003,
          $sformatf("a fall of 15%% walks to band 0 in the 1/4 gear within 0.3%% of the frequency (band %0d code %0d gear %0d, %0.3f%% step)",
                    band, code, dut.gear, 100.0 * (hop_after / hop_before - 1.0)));
    count = 0;
    while (!(locked && code > 8'd240) && count < 1500) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(band == 5'd0 && locked, $sformatf("and locks there (band %0d code %0d)", band, code));

    // the frequency check in tracking declares loss of lock when fb stops
    begin_case("count_error");
    count = 0;
    while (!locked && count < 400) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    write(4'h2, 16'h0010);
    cycles(600);
    check(locked && !loss_of_lock, "locked in band 1 with the frequency check running");
    fb_stopped = 1'b1;
    count = 0;
    while (!loss_of_lock && count < 700) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(loss_of_lock, $sformatf("a stopped fb loses lock within 700 cycles (%0d)", count));
    fb_stopped = 1'b0;
    ring_plant = 1'b0;
    power_law = 1'b0;

    // fb stalls with the gate open, so the count's drain times out; fb resumes inside the next
    // count, which must read that count alone
    begin_case("stale_fb_count");
    calibrate_tracking(0.82, 1'b0);
    check(ready && locked, "locked at N = 16");
    count = 0;
    while (!(locked && dut.counter.gate) && count < 2000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    cycles(100);
    fb_stopped = 1'b1;
    count = 0;
    while (!dut.count_done && count < 400) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(dut.count_done && dut.count == 10'd0, $sformatf("the stalled count reads 0 (%0d)", dut.count));
    count = 0;
    while (!dut.count_busy && count < 2000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    check(dut.count_busy, "a new count starts");
    cycles(20);
    fb_stopped = 1'b0;
    count = 0;
    while (!dut.count_done && count < 400) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    resume = dut.count;
    $display("stale_fb_count = %0d", resume);
    check(dut.count_done && resume >= 254 && resume <= 258,
          $sformatf("the count after fb resumes reads its own gate, 256 within 2 (%0d)", resume));
    ring_plant = 1'b0;

    // the ring drifts to within 6 codes of what the last band reaches at an end of the DAC and holds
    // there; it then steps 0.3% past the end, so that the hold trip loads the code, which runs into
    // the end with no reversal. with no band left to walk to, the window flags at the end lose lock at
    // once, long before a run of flags would, and within the frequency check's 2 counts in 256
    for (variant = 0; variant < 2; variant = variant + 1) begin
      begin_case(variant == 0 ? "dac_end_top_band_0" : "dac_end_bottom_band_31");
      restart();
      power_law = variant == 0;
      band_top = variant == 0 ? 0.82 : 2.01;
      ring_plant = 1'b1;
      write(4'h1, variant == 0 ? 16'd16 : 16'd8);
      write(4'h0, 16'h0003);
      calibrate_until(30000);
      check(ready && locked && band == (variant == 0 ? 5'd0 : 5'd31),
            $sformatf("locked in band %0d after calibration", band));
      // band 0 runs at top ((1416 + c)/1544)^1.16 at N = 16, band 31 at top 0.95^31 (1 + 0.00075 (c - 128))
      count = 0;
      while (count < 4000) begin
        if (variant == 0)
          band_top = 0.82 + (0.8 / 1.0914 - 0.82) * count / 4000.0;
        else
          band_top = 2.01 + (0.4 / (0.95 ** 31) / 0.9085 - 2.01) * count / 4000.0;
        @(negedge ref_clk);
        count = count + 1;
      end
      count = 0;
      while (mode != 2'd2 && count < 2000) begin
        @(negedge ref_clk);
        count = count + 1;
      end
      check(mode == 2'd2 && locked && !loss_of_lock, $sformatf("holds at code %0d near the end", code));
      band_top = variant == 0 ? 0.8 / 1.096 / 1.003 : 1.003 * 0.4 / (0.95 ** 31) / 0.904;
      count = 0;
      lost = 1'b0;
      while (!loss_of_lock && count < 2000) begin
        @(negedge ref_clk);
        lost = lost || dut.count_error;
        count = count + 1;
      end
      $display("dac_end_loss_cycle_%0d = %0d", variant, count);
      check(loss_of_lock && !locked && code == (variant == 0 ? 8'd255 : 8'd0) && !lost,
            $sformatf("the code at the DAC's end with flags past it loses lock (cycle %0d, band %0d code %0d, count error %0d)",
                      count, band, code, lost));
      ring_plant = 1'b0;
      power_law = 1'b0;
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
