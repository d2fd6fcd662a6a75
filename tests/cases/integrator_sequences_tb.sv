`timescale 1ns/1ps

module integrator_sequences_tb;

  logic ref_clk = 1'b0;
  always #10 ref_clk = ~ref_clk;

  // each section's logic is clocked only in its section, switched while ref_clk is low
  logic unit_on = 1'b0;
  logic replay_on = 1'b0;
  logic hop_on = 1'b0;
  wire  unit_clk = ref_clk & unit_on;
  wire  replay_clk = ref_clk & replay_on;
  wire  hop_clk = ref_clk & hop_on;

  // integrator alone
  logic        unit_rst_n = 1'b0;
  logic        unit_run = 1'b0;
  logic        unit_late = 1'b0;
  logic        unit_load = 1'b0;
  logic [15:0] unit_load_value = 16'h0;
  logic [2:0]  unit_load_gear = 3'd0;
  logic        unit_regear = 1'b0;
  logic        unit_regear_late = 1'b0;
  logic [3:0]  unit_window_jump = 4'd0;
  logic        unit_freeze = 1'b0;
  logic [15:0] unit_accumulator;
  logic [7:0]  unit_code;
  logic [2:0]  unit_gear;
  logic [7:0]  unit_frozen_code;
  logic        unit_reversed;

  integrator unit (
    .clk          (unit_clk),
    .rst_n        (unit_rst_n),
    .run          (unit_run),
    .late         (unit_late),
    .load         (unit_load),
    .load_value   (unit_load_value),
    .load_gear    (unit_load_gear),
    .regear       (unit_regear),
    .regear_late  (unit_regear_late),
    .window_jump  (unit_window_jump),
    .freeze       (unit_freeze),
    .accumulator  (unit_accumulator),
    .code         (unit_code),
    .gear         (unit_gear),
    .frozen_code  (unit_frozen_code),
    .reversed     (unit_reversed)
  );

  // brefab_ctrl as the loop bench drives it
  logic        replay_rst_n = 1'b0;
  logic        replay_late = 1'b0;
  logic        replay_early = 1'b0;
  logic        replay_lag = 1'b0;
  logic [3:0]  replay_addr = 4'h0;
  logic [15:0] replay_wdata = 16'h0;
  logic        replay_we = 1'b0;
  logic [4:0]  replay_band;
  logic [7:0]  replay_code;
  logic        replay_reload;
  logic        replay_cp_en;
  logic        replay_locked;
  logic [1:0]  replay_mode;
  logic        replay_loss;

  brefab_ctrl replay_dut (
    .ref_clk(replay_clk), .rst_n(replay_rst_n), .bb_late(replay_late), .win_early(replay_early),
    .win_late(replay_lag), .fb_clk(1'b0), .addr(replay_addr), .wdata(replay_wdata), .we(replay_we),
    .band(replay_band), .code(replay_code), .trim(), .p(), .ext(), .reload(replay_reload),
    .cp_en(replay_cp_en), .wtrim(), .oe(), .ready(), .locked(replay_locked), .mode(replay_mode),
    .loss_of_lock(replay_loss), .cal_done(), .cal_fail(), .rdata()
  );

  // brefab_ctrl calibrated on a ring plant
  logic        hop_rst_n = 1'b0;
  logic        hop_late = 1'b0;
  logic        hop_early = 1'b0;
  logic        hop_lag = 1'b0;
  logic        fb_clk = 1'b0;
  logic [3:0]  hop_addr = 4'h0;
  logic [15:0] hop_wdata = 16'h0;
  logic        hop_we = 1'b0;
  logic [4:0]  band;
  logic [7:0]  code;
  logic [3:0]  p;
  logic        ext;
  logic        cp_en;
  logic        ready;
  logic        locked;
  logic [1:0]  mode;
  logic        cal_done;
  logic        cal_fail;
  logic [15:0] rdata;

  brefab_ctrl hop_dut (
    .ref_clk(hop_clk), .rst_n(hop_rst_n), .bb_late(hop_late), .win_early(hop_early),
    .win_late(hop_lag), .fb_clk(fb_clk), .addr(hop_addr), .wdata(hop_wdata), .we(hop_we),
    .band(band), .code(code), .trim(), .p(p), .ext(ext), .reload(), .cp_en(cp_en), .wtrim(), .oe(),
    .ready(ready), .locked(locked), .mode(mode), .loss_of_lock(), .cal_done(cal_done),
    .cal_fail(cal_fail), .rdata(rdata)
  );

  // ring of the band hop case of the unit bench: frequency at code 128 falls by 5% a band from
  // band_top and follows the ring current (1416 + code) to the power 1.16
  logic   ring_plant = 1'b0;
  real    band_top = 0.82;
  real    ring_error;
  integer ratio;

  function automatic real ring_ghz();
    ring_ghz = band_top * (0.95 ** band) * (((1416.0 + code) / 1544.0) ** 1.16);
  endfunction

  assign ratio = ext ? 8 + p : 16 + p;

  always @(negedge ref_clk) begin
    if (ring_plant) begin
      ring_error = ring_ghz() / (0.05 * ratio) - 1.0;
      hop_late = ring_error < 0.0;
      hop_lag = ring_error <= -0.00075;
      hop_early = ring_error >= 0.00075;
    end
  end

  initial begin
    forever begin
      if (ring_plant)
        #(ratio / ring_ghz() / 2.0) fb_clk = ~fb_clk;
      else
        #10 fb_clk = 1'b0;
    end
  end

  task automatic cycles(input integer n);
    repeat (n) @(negedge ref_clk);
  endtask

  task automatic hop_write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    hop_addr = where;
    hop_wdata = value;
    hop_we = 1'b1;
    @(negedge ref_clk);
    hop_we = 1'b0;
  endtask

  // integrator plant: the phase (ps, fb minus ref) keeps 0.6 of itself a cycle, as the
  // proportional path leaves it, and moves by gain ps a cycle per LSB of code error
  real    phase;
  real    lock;
  real    gain;
  real    noise_ps;
  real    window_ps;
  integer seed;
  integer sequence_index;
  integer cycle;
  integer fine_cycles;
  integer flags;
  integer held;
  logic   holding;

  task automatic unit_sequence(input integer index, input real lock_code, input real start_code,
                               input logic [2:0] start_gear, input real gain_ps, input real noise,
                               input integer length, input integer hop_cycle, input real hop_codes);
    sequence_index = index;
    seed = index;
    lock = lock_code;
    gain = gain_ps;
    noise_ps = noise;
    window_ps = 60.0;
    phase = 900.0;
    fine_cycles = 0;
    flags = 0;
    held = 0;
    holding = 1'b0;
    @(negedge ref_clk);
    unit_rst_n = 1'b0;
    unit_run = 1'b0;
    unit_load = 1'b0;
    unit_regear = 1'b0;
    unit_freeze = 1'b0;
    unit_window_jump = 4'd0;
    cycles(2);
    unit_rst_n = 1'b1;
    cycles(1);
    for (cycle = 0; cycle < length; cycle = cycle + 1) begin
      @(negedge ref_clk);
      unit_load = 1'b0;
      unit_regear = 1'b0;
      unit_freeze = 1'b0;
      unit_window_jump = 4'd0;
      unit_run = !holding;
      if (!holding)
        phase = 0.6 * phase - gain * (unit_accumulator / 256.0 - lock)
                + noise_ps * $dist_normal(seed, 0, 1000) / 1000.0;
      unit_late = phase > 0.0;

      // start from a load; a band hop has two cycles without decisions, then a load in the 1/4
      // gear, with the lock code moved by as much
      if (cycle == 0) begin
        unit_run = 1'b0;
        unit_load = 1'b1;
        unit_load_value = 16'($rtoi(start_code * 256.0));
        unit_load_gear = start_gear;
      end else if (cycle == hop_cycle || cycle == hop_cycle + 1) begin
        unit_run = 1'b0;
      end else if (cycle == hop_cycle + 2) begin
        unit_load = 1'b1;
        unit_load_value = 16'($rtoi(unit_accumulator + hop_codes * 256.0));
        unit_load_gear = 3'd1;
        lock = lock + hop_codes;
      end else if (holding) begin
        // hold: the lock code drifts by 0.1 LSB a cycle until the window trips, then the
        // re-engage moves the code by the window's worth toward the flag
        held = held + 1;
        phase = phase - gain * 0.1 * held;
        if (phase > window_ps || phase < -window_ps || held == 200) begin
          holding = 1'b0;
          unit_regear = 1'b1;
          unit_regear_late = phase > 0.0;
          unit_window_jump = 4'd2;
          lock = lock - 0.1 * held;
        end
      end else if (unit_gear == 3'd4 && fine_cycles == 60) begin
        unit_freeze = 1'b1;
        holding = 1'b1;
        fine_cycles = 0;
      end else if (unit_gear >= 3'd2 && flags == 3) begin
        // three flags in tracking return to the 1/4 gear with the window's worth toward them
        unit_regear = 1'b1;
        unit_regear_late = phase > 0.0;
        unit_window_jump = 4'd3;
        flags = 0;
      end
      fine_cycles = unit_gear == 3'd4 ? fine_cycles + 1 : 0;
      flags = (phase > window_ps || phase < -window_ps) ? flags + 1 : flags;
      #1;
      $display("unit %0d %0d %b %b %b %0d %0d %b %b %0d %b %0d %0d %0d %0d %b", sequence_index, cycle,
               unit_run, unit_late, unit_load, unit_load_value, unit_load_gear, unit_regear,
               unit_regear_late, unit_window_jump, unit_freeze, unit_accumulator, unit_code,
               unit_gear, unit_frozen_code, unit_reversed);
    end
  endtask

  // replay of a settling run: the preset writes of the loop bench on the same cycles, and the
  // detector's outputs of each cycle as that run sampled them
  string  decisions_path;
  integer decisions;
  integer scanned;
  integer replay_cycle;
  integer preset_band;
  integer preset_code;
  integer preset_loop;
  integer preset_divide;
  integer logged_cycle;
  integer logged_late;
  integer logged_early;
  integer logged_lag;
  string  line;
  logic   replaying = 1'b0;

  always @(posedge ref_clk) begin
    if (replaying) begin
      replay_we <= 1'b0;
      case (replay_cycle)
        3: replay_rst_n <= 1'b1;
        6: begin replay_addr <= 4'h6; replay_wdata <= 16'(preset_loop); replay_we <= 1'b1; end
        8: begin replay_addr <= 4'h3; replay_wdata <= 16'(preset_band); replay_we <= 1'b1; end
        9: begin replay_addr <= 4'h4; replay_wdata <= 16'(preset_code); replay_we <= 1'b1; end
        10: begin replay_addr <= 4'h1; replay_wdata <= 16'(preset_divide); replay_we <= 1'b1; end
        11: begin replay_addr <= 4'h0; replay_wdata <= 16'h000b; replay_we <= 1'b1; end
        default: ;
      endcase
      $display("replay %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", replay_cycle, replay_mode,
               replay_locked, replay_loss, replay_dut.gear, replay_code, replay_dut.accumulator,
               replay_late, replay_early, replay_lag, replay_cp_en, replay_band);
    end
  end

  integer count;
  logic [15:0] entry;

  initial begin
    @(negedge ref_clk);
    unit_on = 1'b1;

    // integrator: locks at fast from 900 ps, lock codes between codes and near the ends, a hop
    // during the ladder and one in tracking, noise from none to more than the window
    unit_sequence(1, 146.126, 146.0, 3'd0, 10.0, 0.0, 400, -10, 0.0);
    unit_sequence(2, 146.126, 146.0, 3'd0, 10.0, 3.0, 400, -10, 0.0);
    unit_sequence(3, 141.684, 142.0, 3'd0, 4.0, 8.0, 500, 60, -31.5);
    unit_sequence(4, 152.5, 152.0, 3'd0, 15.0, 25.0, 500, 200, 12.25);
    unit_sequence(5, 205.408, 200.0, 3'd0, 6.0, 2.0, 500, -10, 0.0);
    unit_sequence(6, 254.8, 250.0, 3'd0, 10.0, 1.0, 300, -10, 0.0);
    unit_sequence(7, 0.3, 4.0, 3'd0, 10.0, 1.0, 300, -10, 0.0);
    unit_sequence(8, 99.6, 100.5, 3'd7, 10.0, 80.0, 400, 30, 3.0);
    for (int index = 9; index < 25; index = index + 1)
      unit_sequence(index, 40.0 + 8.37 * index, 40.0 + 8.37 * index + (index % 5) - 2.0, 3'(index % 3),
                    3.0 + index % 7, 0.5 * (index % 9), 400, index % 2 ? 40 + 7 * index : -10,
                    (index % 4) - 1.5);
    unit_rst_n = 1'b0;
    @(negedge ref_clk);
    unit_on = 1'b0;

    // settling run; without +decisions= the file is decisions.txt in the run folder
    if (!$value$plusargs("decisions=%s", decisions_path))
      decisions_path = "decisions.txt";
    decisions = $fopen(decisions_path, "r");
    if (decisions == 0)
      $fatal(1, "cannot open %s", decisions_path);
    scanned = 0;
    while (scanned != 4 && !$feof(decisions)) begin
      line = "";
      void'($fgets(line, decisions));
      if (line.len() > 1 && line.substr(0, 0) != "#")
        scanned = $sscanf(line, "preset %d %d %d %d", preset_band, preset_code, preset_loop, preset_divide);
    end
    if (scanned != 4)
      $fatal(1, "no preset line in %s", decisions_path);
    // one reset edge before the first cycle, which the loop bench logs before its logic is reset
    replay_cycle = 0;
    @(negedge ref_clk);
    replay_on = 1'b1;
    @(negedge ref_clk);
    replaying = 1'b1;
    while (!$feof(decisions)) begin
      line = "";
      void'($fgets(line, decisions));
      if (line.len() > 1 && line.substr(0, 0) != "#") begin
        if ($sscanf(line, "%d %d %d %d", logged_cycle, logged_late, logged_early, logged_lag) != 4)
          $fatal(1, "unreadable decision line: %s", line);
        if (logged_cycle != replay_cycle)
          $fatal(1, "decision of cycle %0d read at cycle %0d", logged_cycle, replay_cycle);
        replay_late = logged_late[0];
        replay_early = logged_early[0];
        replay_lag = logged_lag[0];
        @(posedge ref_clk);
        @(negedge ref_clk);
        replay_cycle = replay_cycle + 1;
      end
    end
    replaying = 1'b0;
    replay_on = 1'b0;
    $fclose(decisions);

    // band hop of a calibrated loop, as in the unit bench's case band_hop
    @(negedge ref_clk);
    hop_on = 1'b1;
    cycles(3);
    hop_rst_n = 1'b1;
    cycles(20);
    ring_plant = 1'b1;
    hop_write(4'h1, 16'd16);
    hop_write(4'h0, 16'h0001);
    count = 0;
    while (!cal_fail && !(ready && locked) && count < 30000) begin
      @(negedge ref_clk);
      count = count + 1;
    end
    // the ring speeds up by 8.5% over 400 cycles, slowly enough that the window never flags for long
    // and no logic declares loss of lock before the hop
    for (count = 0; count < 700; count = count + 1) begin
      band_top = 0.82 * (1.0 + 0.085 * (count < 400 ? count / 400.0 : 1.0));
      @(negedge ref_clk);
      $display("hop %0d %0d %0d %0d %0d %0d %0d %b %b", count, band, code, hop_dut.gear,
               hop_dut.accumulator, mode, locked, hop_late, cp_en);
    end
    $display("done");
    $finish;
  end

endmodule
