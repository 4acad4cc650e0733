// Self-checking testbench of deskew_ctrl around the channel's real-number
// model, with typical tables. Every case starts from reset and prints one
// PASS or FAIL line, and the run ends with the count of failed cases.

`timescale 1ns/1fs

module channel_check;

  localparam int SEARCH_LIMIT = 110;
  localparam int WAKE_LENGTH  = 6;

  // A pin that rises after lock is read within 256 cycles plus its
  // synchroniser, and the first wake follows within one interval of 16.
  localparam int PIN_LATENCY = 300;
  localparam int FIRST_WAKE  = PIN_LATENCY + 40;

  // supplies and bias
  real vdd;
  real vdd_drv;
  real zero = 0.0;
  real ibias = 2e-6;

  // reference and reset
  logic clk_in = 1'b0;
  logic rst_n = 1'b0;

  always #10 clk_in = ~clk_in;

  // channel, nominal tile net and controller
  wire       clk_tile;
  wire       clk_fb;
  wire [4:0] coarse;
  wire [4:0] fine;
  wire       bpd_en;
  wire       model_late;
  wire       model_early;
  wire       clk_ctrl;
  wire       locked;
  wire       range_flag;
  wire       watchdog_flag;
  wire       clk_en;
  wire       track_limit;
  logic      track = 1'b0;
  logic [1:0] track_interval = 2'b00;
  logic      override = 1'b0;
  logic [9:0] code_in = 10'd0;
  logic      late;
  logic      early;
  logic      stuck = 1'b0;
  logic      stuck_value = 1'b0;

  deskew_model #(.TILE_NET_PF(1.0)) channel (
    .VDD(vdd), .VSS(zero), .VDD_DRV(vdd_drv), .VDD_FB(vdd_drv), .IBIAS(ibias),
    .CLK_IN(clk_in), .CLK_TILE(clk_tile), .CLK_FB(clk_fb),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LATE(model_late), .EARLY(model_early), .CLK_CTRL(clk_ctrl));

  deskew_tile_net_model #(.TILE_NET_PF(1.0)) net (
    .VDD(vdd), .VDD_DRV(vdd_drv), .NEAR(clk_tile), .FAR(clk_fb));

  deskew_ctrl controller (
    .CLK(clk_ctrl), .RST_N(rst_n), .LATE(late), .EARLY(early),
    .TRACK(track), .TRACK_INTERVAL(track_interval), .OVERRIDE(override), .CODE_IN(code_in),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag),
    .TRACK_LIMIT(track_limit));

  // detector outputs, or both held at one level
  always @* begin
    late  = stuck ? stuck_value : model_late;
    early = stuck ? stuck_value : model_early;
  end

  // edge bookkeeping
  realtime ref_time;
  realtime feedback_time;
  int      ctrl_edges = 0;
  int      edges_since_release = 0;
  int      watchdog_edge = -1;
  int      code_moves = 0;

  always @(posedge channel.ref_clock)
    ref_time = $realtime;

  always @(posedge clk_fb)
    feedback_time = $realtime;

  always @(coarse or fine)
    if (rst_n === 1'b1)
      code_moves++;

  // tile clock pulses: each high and low phase must last most of a half period
  realtime tile_rise = 0.0;
  realtime tile_fall = 0.0;
  realtime shortest_phase = 1e9;
  int      tile_edges = 0;
  int      clock_edges = 0;

  always @(posedge clk_tile) begin
    tile_edges++;
    if (tile_fall > 0.0 && $realtime - tile_fall < shortest_phase)
      shortest_phase = $realtime - tile_fall;
    tile_rise = $realtime;
  end

  always @(negedge clk_tile) begin
    if (tile_rise > 0.0 && $realtime - tile_rise < shortest_phase)
      shortest_phase = $realtime - tile_rise;
    tile_fall = $realtime;
  end

  always @(posedge clk_in)
    clock_edges++;

  // controller clock pulses and code changes
  // Every case must keep each CLK_CTRL phase near half a period, and every
  // code change must come with a CLK_CTRL rising edge, in the quiet half cycle.
  realtime ctrl_rise = 0.0;
  realtime ctrl_fall = 0.0;
  realtime shortest_ctrl_high = 1e9;
  realtime shortest_ctrl_low = 1e9;
  int      stray_code_changes = 0;

  always @(negedge clk_ctrl) begin
    if (ctrl_rise > 0.0 && $realtime - ctrl_rise < shortest_ctrl_high)
      shortest_ctrl_high = $realtime - ctrl_rise;
    ctrl_fall = $realtime;
  end

  always @(coarse or fine)
    if (ctrl_rise > 0.0 && $realtime - ctrl_rise > 1.0)
      stray_code_changes++;

  // A raised TRACK or OVERRIDE must hold CLK_EN high
  always @(posedge clk_in) begin
    #5;
    if (track === 1'b1 || override === 1'b1)
      check(clk_en === 1'b1, $sformatf("CLK_EN low with TRACK %b and OVERRIDE %b at %.1f ns", track, override, $realtime));
  end

  // tracking reference
  // From LOCKED on we follow every wake edge by edge. The third to sixth
  // decisions under BPD_EN go into an accumulator of our own, which gives the
  // fine code and TRACK_LIMIT that the controller must show at the next wake.
  bit         following = 1'b0;
  bit         in_wake = 1'b0;
  int         accumulator = 0;
  int         expected_fine = 0;
  logic       expected_limit = 1'b0;
  logic [4:0] held_coarse;
  int         wake_edges = 0;
  int         wake_starts[$];
  int         wake_fines[$];

  function automatic void take_decision(input logic is_late, input logic is_early);
    if (is_early && !is_late)
      accumulator++;
    else if (is_late && !is_early)
      accumulator--;
    if (accumulator == 4 || accumulator == -4) begin
      if ((accumulator > 0 && expected_fine == 31) || (accumulator < 0 && expected_fine == 0))
        expected_limit = 1'b1;
      else
        expected_fine += accumulator / 4;
      accumulator = 0;
    end
  endfunction

  always @(posedge clk_ctrl) begin
    if (ctrl_fall > 0.0 && $realtime - ctrl_fall < shortest_ctrl_low)
      shortest_ctrl_low = $realtime - ctrl_fall;
    ctrl_rise = $realtime;
    ctrl_edges++;
    if (rst_n === 1'b1)
      edges_since_release++;
    if (following && rst_n === 1'b1 && locked === 1'b1 && bpd_en === 1'b1) begin
      wake_edges++;
      if (wake_edges > 2 && wake_edges <= WAKE_LENGTH)
        take_decision(late, early);
    end
    #1;
    if (watchdog_flag === 1'b1 && watchdog_edge < 0)
      watchdog_edge = edges_since_release;
  end

  // LOCKED, BPD_EN and the codes can move in one update, so each monitor
  // below looks 1 ns later.
  always @(posedge locked) begin
    #1;
    if (locked === 1'b1 && rst_n === 1'b1) begin
      following = 1'b1;
      accumulator = 0;
      expected_fine = fine;
      expected_limit = 1'b0;
      held_coarse = coarse;
    end
  end

  always @(negedge locked) begin
    following = 1'b0;
    in_wake = 1'b0;
  end

  always @(posedge bpd_en) begin
    #1;
    if (following && locked === 1'b1 && rst_n === 1'b1) begin
      in_wake = 1'b1;
      wake_starts.push_back(ctrl_edges);
      wake_fines.push_back(fine);
      wake_edges = 0;
      check(clk_en === 1'b1, $sformatf("CLK_EN low in wake %0d", wake_starts.size()));
      check(fine == expected_fine,
            $sformatf("fine %0d at the start of wake %0d, expected %0d", fine, wake_starts.size(), expected_fine));
      check(track_limit === expected_limit,
            $sformatf("TRACK_LIMIT %b at the start of wake %0d, expected %b", track_limit, wake_starts.size(), expected_limit));
    end
  end

  always @(negedge bpd_en) begin
    #1;
    if (in_wake && following && locked === 1'b1 && rst_n === 1'b1)
      check(wake_edges == WAKE_LENGTH,
            $sformatf("BPD_EN high for %0d CLK_CTRL edges in wake %0d, expected %0d", wake_edges, wake_starts.size(), WAKE_LENGTH));
    in_wake = 1'b0;
  end

  // In tracking the coarse code holds and the fine code moves one step at a time
  int last_fine = 0;

  always @(coarse or fine) begin
    int previous;
    int current;
    previous = last_fine;
    current = fine;
    last_fine = current;
    #1;
    if (following && locked === 1'b1 && rst_n === 1'b1) begin
      check(coarse == held_coarse, $sformatf("coarse moved from %0d to %0d in tracking", held_coarse, coarse));
      check(current - previous <= 1 && previous - current <= 1,
            $sformatf("fine jumped from %0d to %0d in tracking", previous, current));
    end
  end

  // case bookkeeping
  int    failures = 0;
  int    cases = 0;
  bit    case_failed;
  string first_reason;

  task automatic check(input bit condition, input string reason);
    if (!condition && !case_failed) begin
      case_failed = 1'b1;
      first_reason = reason;
    end
  endtask

  // Each case starts with the pins low. The controller may still be in a
  // wake, so the monitors start afresh once the next reset is asserted.
  task automatic begin_case;
    track = 1'b0;
    override = 1'b0;
    track_interval = 2'b00;
    following = 1'b0;
    in_wake = 1'b0;
    case_failed = 1'b0;
    first_reason = "";
    stuck = 1'b0;
  endtask

  task automatic end_case(input string name);
    check(shortest_ctrl_high > 9.0, $sformatf("CLK_CTRL high for only %.3f ns", shortest_ctrl_high));
    check(shortest_ctrl_low > 9.0, $sformatf("CLK_CTRL low for only %.3f ns", shortest_ctrl_low));
    check(stray_code_changes == 0, $sformatf("%0d code changes away from a CLK_CTRL rising edge", stray_code_changes));
    cases++;
    if (case_failed) begin
      failures++;
      $display("FAIL %s: %s", name, first_reason);
    end else begin
      $display("PASS %s", name);
    end
  endtask

  // reset 3 ns after a reference edge, released two cycles later
  task automatic restart(input real plant_ps);
    @(posedge clk_in);
    #3 rst_n = 1'b0;
    channel.plant_skew(plant_ps);
    shortest_ctrl_high = 1e9;
    shortest_ctrl_low = 1e9;
    stray_code_changes = 0;
    wake_starts.delete();
    wake_fines.delete();
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    edges_since_release = 0;
    watchdog_edge = -1;
    code_moves = 0;
  endtask

  task automatic wait_search_end;
    int cycles;
    cycles = 0;
    while (bpd_en !== 1'b0 && cycles < SEARCH_LIMIT) begin
      @(posedge clk_in);
      cycles++;
    end
    check(bpd_en === 1'b0, $sformatf("BPD_EN still high %0d cycles after release", cycles));
    repeat (3) @(posedge clk_in);
    #15;
  endtask

  // Waits for the next CLK_CTRL rising edge, or for three reference cycles
  // if CLK_CTRL has stopped, so that no case can hang on a stopped clock
  task automatic ctrl_edge;
    fork
      @(posedge clk_ctrl);
      repeat (3) @(posedge clk_in);
    join_any
    disable fork;
  endtask

  function automatic real held_skew;
    return (feedback_time - ref_time) * 1e3;
  endfunction

  task automatic expect_lock;
    check(locked === 1'b1, "LOCKED low");
    check(range_flag === 1'b0, "RANGE_FLAG set");
    check(watchdog_flag === 1'b0, "WATCHDOG_FLAG set");
    check(track_limit === 1'b0, "TRACK_LIMIT set after a search");
    check(clk_en === (track || override), $sformatf("CLK_EN %b after the search with TRACK %b", clk_en, track));
    check(held_skew() <= 30.0 && held_skew() >= -30.0, $sformatf("skew %.1f ps after lock", held_skew()));
  endtask

  task automatic expect_range(input int coarse_code, input int fine_code);
    check(range_flag === 1'b1, "RANGE_FLAG low");
    check(locked === 1'b0, "LOCKED set");
    check(watchdog_flag === 1'b0, "WATCHDOG_FLAG set");
    check(bpd_en === 1'b0, "BPD_EN high after the range stop");
    check(coarse == coarse_code && fine == fine_code,
          $sformatf("codes %0d, %0d, expected %0d, %0d", coarse, fine, coarse_code, fine_code));
  endtask

  // pins after lock
  // A pin changes 3 ns after a reference rising edge, in the low half of
  // CLK_CTRL, unless a case picks another moment.
  task automatic start_tracking;
    @(posedge clk_in);
    #3 track = 1'b1;
  endtask

  task automatic stop_tracking;
    @(posedge clk_in);
    #3 track = 1'b0;
  endtask

  // Waits for the given number of further wakes to start and end
  task automatic wait_wakes(input int count, input int cycles);
    int target;
    int waited;
    target = wake_starts.size() + count;
    waited = 0;
    while ((wake_starts.size() < target || bpd_en !== 1'b0) && waited < cycles) begin
      @(posedge clk_in);
      waited++;
    end
    check(wake_starts.size() >= target && bpd_en === 1'b0,
          $sformatf("%0d of %0d wakes within %0d cycles", count - (target - wake_starts.size()), count, cycles));
    #15;
  endtask

  // With both pins low and no wake, CLK_EN and BPD_EN must fall and CLK_CTRL stop
  task automatic expect_clock_stopped(input string when);
    int edges;
    repeat (12) @(posedge clk_in);
    check(bpd_en === 1'b0, $sformatf("BPD_EN high %s", when));
    check(clk_en === 1'b0, $sformatf("CLK_EN high %s", when));
    edges = ctrl_edges;
    repeat (10) @(posedge clk_in);
    check(ctrl_edges == edges, $sformatf("CLK_CTRL still runs %s", when));
  endtask

  // codes seen at each CLK_CTRL edge during a search, from mid-code to its end
  logic [9:0] walk [$];

  task automatic record_search;
    int edges;
    walk.delete();
    edges = 0;
    while (!(coarse == 16 && fine == 16 && bpd_en === 1'b1) && edges < PIN_LATENCY) begin
      ctrl_edge();
      #1 edges++;
    end
    walk.push_back({coarse, fine});
    while (bpd_en === 1'b1 && edges < PIN_LATENCY) begin
      ctrl_edge();
      #1 edges++;
      if ({coarse, fine} != walk[walk.size() - 1])
        walk.push_back({coarse, fine});
    end
  endtask

  function automatic string walk_text;
    string      text;
    logic [9:0] codes;
    text = "";
    for (int index = 0; index < walk.size(); index++) begin
      codes = walk[index];
      text = {text, $sformatf(" %0d/%0d", codes[9:5], codes[4:0])};
    end
    return text;
  endfunction

  // cases
  task automatic late_tile;
    int edges_at_lock;
    restart(150.0);
    wait_search_end();
    expect_lock();
    check(coarse < 16, $sformatf("coarse %0d did not move down for a late tile", coarse));
    edges_at_lock = ctrl_edges;
    repeat (10) @(posedge clk_in);
    check(ctrl_edges == edges_at_lock, "CLK_CTRL still runs after lock");
  endtask

  task automatic early_tile;
    restart(-150.0);
    wait_search_end();
    expect_lock();
    check(coarse > 16, $sformatf("coarse %0d did not move up for an early tile", coarse));
  endtask

  task automatic beyond_range_late;
    restart(700.0);
    wait_search_end();
    expect_range(0, 0);
  endtask

  task automatic beyond_range_early;
    restart(-700.0);
    wait_search_end();
    expect_range(31, 31);
  endtask

  task automatic stuck_equal(input logic value);
    stuck = 1'b1;
    stuck_value = value;
    restart(150.0);
    wait_search_end();
    check(watchdog_flag === 1'b1, "WATCHDOG_FLAG low");
    check(watchdog_edge == 96, $sformatf("watchdog on CLK_CTRL edge %0d, expected 96", watchdog_edge));
    check(locked === 1'b0 && range_flag === 1'b0, "LOCKED or RANGE_FLAG set");
    check(code_moves == 0, $sformatf("codes moved %0d times on equal decisions", code_moves));
    check(coarse == 16 && fine == 16, $sformatf("codes %0d, %0d, expected 16, 16", coarse, fine));
    stuck = 1'b0;
  endtask

  // Reset lands 3 ns after a reference edge while that edge is in the lines.
  // The codes must wait for the next CLK_CTRL edge, and the tile clock must
  // keep one whole pulse per reference cycle.
  task automatic reset_after_lock;
    logic [4:0] coarse_held;
    logic [4:0] fine_held;
    int         tile_before;
    int         clock_before;
    restart(150.0);
    wait_search_end();
    expect_lock();
    coarse_held = coarse;
    fine_held = fine;

    @(posedge clk_in);
    tile_before = tile_edges;
    clock_before = clock_edges;
    shortest_phase = 1e9;
    #3 rst_n = 1'b0;
    #1;
    check(bpd_en === 1'b1, "BPD_EN not raised by reset");
    check(locked === 1'b0, "LOCKED not cleared by reset");
    check(coarse == coarse_held && fine == fine_held, "codes changed without a CLK_CTRL edge");
    ctrl_edge();
    #1;
    check(coarse == 16 && fine == 16, $sformatf("codes %0d, %0d after the first CLK_CTRL edge under reset", coarse, fine));

    channel.plant_skew(-150.0);
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    wait_search_end();
    expect_lock();
    check(tile_edges - tile_before == clock_edges - clock_before,
          $sformatf("%0d tile edges for %0d reference edges", tile_edges - tile_before, clock_edges - clock_before));
    check(shortest_phase > 8.0, $sformatf("tile clock phase of %.3f ns", shortest_phase));
  endtask

  task automatic reset_mid_search;
    logic [4:0] coarse_held;
    restart(300.0);
    repeat (6) ctrl_edge();
    #1 coarse_held = coarse;
    check(coarse_held < 16, $sformatf("coarse %0d is not walking", coarse_held));
    @(posedge clk_in);
    shortest_phase = 1e9;
    #3 rst_n = 1'b0;
    #1;
    check(bpd_en === 1'b1 && locked === 1'b0, "status not reset at once");
    check(coarse == coarse_held, "coarse changed without a CLK_CTRL edge");
    ctrl_edge();
    #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d, %0d after the first edge under reset", coarse, fine));
    channel.plant_skew(-150.0);
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    wait_search_end();
    expect_lock();
    check(shortest_phase > 8.0, $sformatf("tile clock phase of %.3f ns", shortest_phase));
  endtask

  // One wake each way. A tile 12 ps later than at lock is late at the held
  // fine code and the one below, so the first wake must take the code down
  // one step. Then 24 ps earlier, so the next wake must take it back.
  task automatic track_wake_steps;
    int held;
    int count;
    restart(150.0);
    wait_search_end();
    expect_lock();
    held = fine;
    channel.plant_skew(162.0);
    start_tracking();
    wait_wakes(1, FIRST_WAKE);
    check(fine == held - 1, $sformatf("fine %0d after a late wake, expected %0d", fine, held - 1));
    check(locked === 1'b1 && clk_en === 1'b1, "LOCKED or CLK_EN low between wakes");

    channel.plant_skew(138.0);
    wait_wakes(1, 20);
    check(fine == held, $sformatf("fine %0d after an early wake, expected %0d", fine, held));
    count = wake_starts.size();
    if (count >= 2)
      check(wake_starts[count - 1] - wake_starts[count - 2] == 16,
            $sformatf("wakes %0d CLK_CTRL edges apart, expected 16", wake_starts[count - 1] - wake_starts[count - 2]));
    check(held_skew() <= 30.0 && held_skew() >= -30.0, $sformatf("skew %.1f ps while tracking", held_skew()));

    stop_tracking();
    expect_clock_stopped("after TRACK fell between wakes");
    check(fine == expected_fine && fine >= held - 1 && fine <= held + 1,
          $sformatf("fine %0d once stopped, expected %0d", fine, expected_fine));
  endtask

  // At balance each wake must move the fine code one step, between two codes
  task automatic track_dither;
    int held;
    int count;
    restart(150.0);
    wait_search_end();
    expect_lock();
    held = fine;
    start_tracking();
    wait_wakes(7, FIRST_WAKE + 7 * 16);
    count = wake_fines.size();
    check(count >= 7, $sformatf("%0d wakes", count));
    for (int index = 1; index < count; index++) begin
      check(wake_fines[index] - wake_fines[index - 1] == 1 || wake_fines[index - 1] - wake_fines[index] == 1,
            $sformatf("fine %0d then %0d at consecutive wakes", wake_fines[index - 1], wake_fines[index]));
      if (index >= 2)
        check(wake_fines[index] == wake_fines[index - 2],
              $sformatf("fine %0d, %0d, %0d at three wakes is no dither", wake_fines[index - 2], wake_fines[index - 1], wake_fines[index]));
    end
    check(wake_fines[0] == held, $sformatf("fine %0d at the first wake, held %0d", wake_fines[0], held));
    check(held_skew() <= 30.0 && held_skew() >= -30.0, $sformatf("skew %.1f ps while tracking", held_skew()));
    check(track_limit === 1'b0, "TRACK_LIMIT set in a dither");
  endtask

  // A drift past the end of the fine range. The code walks one step a wake
  // to its end, TRACK_LIMIT rises at the next wake and holds, and the coarse
  // code never moves. Reset (late) or a fresh search after OVERRIDE (early)
  // clears the flag.
  task automatic track_limit_at(input bit late_drift);
    int end_code;
    int walk_cycles;
    end_code = late_drift ? 0 : 31;
    restart(150.0);
    wait_search_end();
    expect_lock();
    channel.plant_skew(late_drift ? 300.0 : 0.0);
    start_tracking();
    walk_cycles = 0;
    while (track_limit !== 1'b1 && walk_cycles < FIRST_WAKE + 40 * 16) begin
      @(posedge clk_in);
      walk_cycles++;
    end
    check(track_limit === 1'b1, $sformatf("no TRACK_LIMIT at fine %0d", fine));
    check(fine == end_code, $sformatf("TRACK_LIMIT at fine %0d, expected %0d", fine, end_code));
    check(expected_limit === 1'b1, "TRACK_LIMIT before a step past the end");
    check(locked === 1'b1, "LOCKED low at TRACK_LIMIT");
    wait_wakes(2, 40);
    check(track_limit === 1'b1 && fine == end_code, $sformatf("TRACK_LIMIT %b, fine %0d two wakes on", track_limit, fine));

    if (late_drift) begin
      @(posedge clk_in);
      #3 rst_n = 1'b0;
      ctrl_edge();
      #1 check(track_limit === 1'b0, "TRACK_LIMIT held through reset");
      repeat (2) @(posedge clk_in);
      #3 rst_n = 1'b1;
    end else begin
      @(posedge clk_in);
      #3 override = 1'b1;
      code_in = {5'd16, 5'd16};
      repeat (20) @(posedge clk_in);
      #3 override = 1'b0;
      repeat (8) ctrl_edge();
      #1 check(track_limit === 1'b0, "TRACK_LIMIT held into the fresh search");
    end
    wait_search_end();
    expect_lock();
    wait_wakes(1, FIRST_WAKE);
  endtask

  // Steers the six decisions of the next wake, L for late and E for early,
  // by moving the tile's plant just after the CLK_CTRL edge before each
  // compared edge. The plants are far enough from the lock to hold at every
  // fine code near it.
  task automatic steer_wake(input string pattern, input real lock_plant);
    fork
      @(posedge bpd_en);
      repeat (FIRST_WAKE) @(posedge clk_in);
    join_any
    disable fork;
    check(bpd_en === 1'b1 && locked === 1'b1, $sformatf("no wake to steer with %s", pattern));
    for (int index = 0; index < WAKE_LENGTH; index++) begin
      if (index > 0)
        ctrl_edge();
      #1 channel.plant_skew(pattern[index] == "L" ? lock_plant + 30.0 : lock_plant - 30.0);
    end
    wait_wakes(0, 4);
  endtask

  // The accumulator keeps its count from one wake to the next. Three late
  // decisions and one early leave it at -2 with no step, and two more late
  // ones in the next wake make the step before two early ones follow.
  task automatic track_accumulator_persists;
    int held;
    restart(150.0);
    wait_search_end();
    expect_lock();
    held = fine;
    start_tracking();
    steer_wake("EELLLE", 150.0);
    check(fine == held, $sformatf("fine %0d after three late and one early decision, expected %0d", fine, held));
    steer_wake("EELLEE", 150.0);
    check(fine == held - 1, $sformatf("fine %0d once the count reached -4 across two wakes, expected %0d", fine, held - 1));
    steer_wake("LLEEEE", 150.0);
    check(fine == held, $sformatf("fine %0d after four early decisions on a count of +2, expected %0d", fine, held));
    channel.plant_skew(150.0);
    wait_wakes(1, 20);
    stop_tracking();
    expect_clock_stopped("after TRACK fell between wakes");
  endtask

  // TRACK falls after each CLK_CTRL edge from two before a wake to one after
  // it. A wake that has begun must run to its end with its update, and then
  // CLK_EN falls and CLK_CTRL stops with BPD_EN low.
  task automatic track_dropped_in_wake;
    int start;
    int wakes_before;
    int started;
    restart(150.0);
    wait_search_end();
    expect_lock();
    for (int offset = -2; offset <= 7; offset++) begin
      start_tracking();
      wait_wakes(1, FIRST_WAKE);
      start = wake_starts[$];
      wakes_before = wake_starts.size();
      while (ctrl_edges < start + 16 + offset && clk_en === 1'b1)
        ctrl_edge();
      @(posedge clk_in);
      #3 track = 1'b0;
      expect_clock_stopped($sformatf("after TRACK fell %0d edges from a wake's first edge", offset));
      started = wake_starts.size() - wakes_before;
      if (offset >= 0)
        check(started == 1, $sformatf("%0d wakes for TRACK falling %0d edges into a wake", started, offset));
      else
        check(started <= 1, $sformatf("%0d wakes for TRACK falling %0d edges before a wake", started, -offset));
      check(fine == expected_fine,
            $sformatf("fine %0d after TRACK fell %0d edges from a wake's first edge, expected %0d", fine, offset, expected_fine));
      check(locked === 1'b1, "LOCKED low after TRACK fell");
    end
  endtask

  // TRACK or OVERRIDE rises on a stopped clock at four moments of the
  // reference cycle: mid-way through its high half, just before and just
  // after its falling edge (where the enable latch closes), and mid-way
  // through its low half. CLK_EN follows at once and CLK_CTRL restarts with
  // whole pulses.
  task automatic pin_restarts_clock(input bit use_override);
    real moments [4];
    int  edges;
    moments = '{3.0, 9.95, 10.05, 13.0};
    restart(150.0);
    wait_search_end();
    expect_lock();
    code_in = {coarse, fine};
    foreach (moments[index]) begin
      @(posedge clk_in);
      edges = ctrl_edges;
      #(moments[index]);
      if (use_override)
        override = 1'b1;
      else
        track = 1'b1;
      #0.5 check(clk_en === 1'b1, $sformatf("CLK_EN low 0.5 ns after the pin rose at %.2f ns", moments[index]));
      repeat (3) @(posedge clk_in);
      check(ctrl_edges > edges, $sformatf("CLK_CTRL did not restart for a pin at %.2f ns", moments[index]));
      if (use_override) begin
        repeat (PIN_LATENCY) @(posedge clk_in);
        check(bpd_en === 1'b0 && locked === 1'b0, "BPD_EN or LOCKED high under OVERRIDE");
        @(posedge clk_in);
        #3 override = 1'b0;
        repeat (4) @(posedge clk_in);
        wait_search_end();
        expect_lock();
      end else begin
        wait_wakes(1, FIRST_WAKE);
        stop_tracking();
      end
      expect_clock_stopped($sformatf("after the pin raised at %.2f ns fell", moments[index]));
    end
  endtask

  // OVERRIDE after lock loads CODE_IN, keeps BPD_EN and LOCKED low and does
  // not track. A new CODE_IN whose halves change just before two successive
  // CLK_CTRL edges must load whole, never as the new coarse with the old
  // fine code. When OVERRIDE falls the search starts again from mid-code and
  // takes the same walk as one from reset.
  task automatic override_load;
    string      reset_walk;
    logic [9:0] lock_codes;
    int         edges;
    restart(150.0);
    record_search();
    reset_walk = walk_text();
    wait_search_end();
    expect_lock();
    lock_codes = {coarse, fine};

    code_in = {5'd3, 5'd27};
    start_tracking();
    @(posedge clk_in);
    #3 override = 1'b1;
    edges = 0;
    while ({coarse, fine} != code_in && edges < PIN_LATENCY) begin
      ctrl_edge();
      #1 edges++;
      check({coarse, fine} == lock_codes || {coarse, fine} == code_in,
            $sformatf("codes %0d/%0d on the way to CODE_IN", coarse, fine));
    end
    check({coarse, fine} == code_in, $sformatf("codes %0d/%0d under OVERRIDE, expected 3/27", coarse, fine));
    check(bpd_en === 1'b0 && locked === 1'b0, "BPD_EN or LOCKED high under OVERRIDE");

    @(negedge clk_in);
    #0.1 code_in[9:5] = 5'd28;
    @(negedge clk_in);
    #0.1 code_in[4:0] = 5'd2;
    repeat (40) begin
      ctrl_edge();
      #1 check({coarse, fine} == {5'd3, 5'd27} || {coarse, fine} == {5'd28, 5'd2},
               $sformatf("codes %0d/%0d after CODE_IN changed", coarse, fine));
      check(bpd_en === 1'b0 && locked === 1'b0 && clk_en === 1'b1,
            $sformatf("BPD_EN %b, LOCKED %b, CLK_EN %b under OVERRIDE with TRACK high", bpd_en, locked, clk_en));
    end
    check({coarse, fine} == {5'd28, 5'd2}, $sformatf("codes %0d/%0d, expected 28/2", coarse, fine));

    @(posedge clk_in);
    #3 override = 1'b0;
    track = 1'b0;
    record_search();
    check(walk.size() > 1, "no search after OVERRIDE fell");
    check(walk_text() == reset_walk, $sformatf("walk after OVERRIDE%s, after reset%s", walk_text(), reset_walk));
    wait_search_end();
    expect_lock();
    check({coarse, fine} == lock_codes, $sformatf("fresh search ended at %0d/%0d", coarse, fine));
    expect_clock_stopped("after the fresh search");
  endtask

  // OVERRIDE raised between wakes at an interval of 4096 must be read by
  // the poll within PIN_LATENCY, not at the next wake
  task automatic override_while_tracking;
    int edges;
    restart(150.0);
    wait_search_end();
    expect_lock();
    track_interval = 2'b10;
    start_tracking();
    wait_wakes(1, 4096 + FIRST_WAKE);
    repeat (20) @(posedge clk_in);
    code_in = {5'd9, 5'd9};
    #3 override = 1'b1;
    edges = 0;
    while ({coarse, fine} != code_in && edges < PIN_LATENCY) begin
      ctrl_edge();
      #1 edges++;
    end
    check({coarse, fine} == code_in, $sformatf("codes %0d/%0d %0d edges after OVERRIDE rose in tracking", coarse, fine, edges));
    check(bpd_en === 1'b0 && locked === 1'b0, "BPD_EN or LOCKED high under OVERRIDE");
    @(posedge clk_in);
    #3 override = 1'b0;
    track = 1'b0;
    repeat (4) @(posedge clk_in);
    wait_search_end();
    expect_lock();
    expect_clock_stopped("after the search");
  endtask

  // The fresh search after OVERRIDE must drop two decisions like one from reset
  task automatic override_ignores_two;
    int edges;
    restart(150.0);
    wait_search_end();
    expect_lock();
    code_in = {5'd16, 5'd16};
    @(posedge clk_in);
    #3 override = 1'b1;
    repeat (PIN_LATENCY) @(posedge clk_in);
    @(posedge clk_in);
    #3 override = 1'b0;
    edges = 0;
    while (!(bpd_en === 1'b1 && coarse == 16 && fine == 16) && edges < 20) begin
      ctrl_edge();
      #1 edges++;
    end
    check(bpd_en === 1'b1 && coarse == 16 && fine == 16,
          $sformatf("BPD_EN %b, codes %0d/%0d 20 edges after OVERRIDE fell", bpd_en, coarse, fine));
    repeat (2) begin
      ctrl_edge();
      #1 check(coarse == 16 && fine == 16, $sformatf("codes moved to %0d/%0d on a dropped decision", coarse, fine));
    end
    edges = 0;
    while (coarse == 16 && edges < 4) begin
      ctrl_edge();
      #1 edges++;
    end
    check(coarse == 15, $sformatf("coarse %0d four edges after the dropped decisions, expected 15", coarse));
    wait_search_end();
    expect_lock();
  endtask

  // Reset asserted two edges into a wake: BPD_EN and CLK_EN stay high, LOCKED
  // falls at once, the codes load mid-code at the next edge, and after
  // release the search and then tracking run again.
  task automatic reset_in_wake;
    logic [9:0] lock_codes;
    restart(150.0);
    wait_search_end();
    expect_lock();
    lock_codes = {coarse, fine};
    start_tracking();
    wait_wakes(1, FIRST_WAKE);
    repeat (20)
      if (bpd_en !== 1'b1)
        ctrl_edge();
    repeat (2) ctrl_edge();
    @(posedge clk_in);
    #3 rst_n = 1'b0;
    #1;
    check(bpd_en === 1'b1 && clk_en === 1'b1, "BPD_EN or CLK_EN low under reset in a wake");
    check(locked === 1'b0, "LOCKED not cleared by reset in a wake");
    ctrl_edge();
    #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d/%0d after the first edge under reset", coarse, fine));
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    wait_search_end();
    expect_lock();
    check({coarse, fine} == lock_codes, $sformatf("search after reset ended at %0d/%0d", coarse, fine));
    wait_wakes(2, FIRST_WAKE + 16);
    stop_tracking();
    expect_clock_stopped("after tracking resumed and TRACK fell");
  endtask

  // Reset under OVERRIDE. With OVERRIDE held through reset the codes go to
  // mid-code and then back to CODE_IN; with OVERRIDE dropped under reset
  // the search runs from reset.
  task automatic reset_in_override;
    logic [9:0] lock_codes;
    restart(150.0);
    wait_search_end();
    expect_lock();
    lock_codes = {coarse, fine};
    code_in = {5'd5, 5'd9};
    @(posedge clk_in);
    #3 override = 1'b1;
    repeat (PIN_LATENCY) @(posedge clk_in);
    check({coarse, fine} == code_in, $sformatf("codes %0d/%0d under OVERRIDE, expected 5/9", coarse, fine));

    @(posedge clk_in);
    #3 rst_n = 1'b0;
    #1 check(bpd_en === 1'b1 && clk_en === 1'b1 && locked === 1'b0, "reset under OVERRIDE left BPD_EN or CLK_EN low");
    ctrl_edge();
    #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d/%0d after the first edge under reset", coarse, fine));
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk_in);
    check({coarse, fine} == code_in, $sformatf("codes %0d/%0d after release under OVERRIDE, expected 5/9", coarse, fine));
    check(bpd_en === 1'b0 && locked === 1'b0 && clk_en === 1'b1,
          $sformatf("BPD_EN %b, LOCKED %b, CLK_EN %b after release under OVERRIDE", bpd_en, locked, clk_en));

    @(posedge clk_in);
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk_in);
    #3 override = 1'b0;
    @(posedge clk_in);
    #3 rst_n = 1'b1;
    wait_search_end();
    expect_lock();
    check({coarse, fine} == lock_codes, $sformatf("search after reset ended at %0d/%0d", coarse, fine));
    expect_clock_stopped("after the search");
  endtask

  // run
  string tables;

  task automatic run_case(input string name);
    begin_case();
    if (name == "late_tile")                       late_tile();
    else if (name == "early_tile")                 early_tile();
    else if (name == "beyond_range_late")          beyond_range_late();
    else if (name == "beyond_range_early")         beyond_range_early();
    else if (name == "stuck_equal_low")            stuck_equal(1'b0);
    else if (name == "stuck_equal_high")           stuck_equal(1'b1);
    else if (name == "reset_after_lock")           reset_after_lock();
    else if (name == "reset_mid_search")           reset_mid_search();
    else if (name == "track_wake_steps")           track_wake_steps();
    else if (name == "track_dither")               track_dither();
    else if (name == "track_limit_low")            track_limit_at(1'b1);
    else if (name == "track_limit_high")           track_limit_at(1'b0);
    else if (name == "track_accumulator_persists") track_accumulator_persists();
    else if (name == "track_dropped_in_wake")      track_dropped_in_wake();
    else if (name == "track_restarts_clock")       pin_restarts_clock(1'b0);
    else if (name == "override_restarts_clock")    pin_restarts_clock(1'b1);
    else if (name == "override_load")              override_load();
    else if (name == "override_while_tracking")    override_while_tracking();
    else if (name == "override_ignores_two")       override_ignores_two();
    else if (name == "reset_in_wake")              reset_in_wake();
    else if (name == "reset_in_override")          reset_in_override();
    else                                           check(1'b0, "unknown case");
    end_case(name);
  endtask

  initial begin
    if (!$value$plusargs("tables=%s", tables))
      $fatal(1, "channel check: no +tables");
    channel.load_tables(tables);
    net.load_tables(tables);
    vdd = channel.table_vdd;
    vdd_drv = vdd;

    run_case("late_tile");
    run_case("early_tile");
    run_case("beyond_range_late");
    run_case("beyond_range_early");
    run_case("stuck_equal_low");
    run_case("stuck_equal_high");
    run_case("reset_after_lock");
    run_case("reset_mid_search");
    run_case("track_wake_steps");
    run_case("track_dither");
    run_case("track_limit_low");
    run_case("track_limit_high");
    run_case("track_accumulator_persists");
    run_case("track_dropped_in_wake");
    run_case("track_restarts_clock");
    run_case("override_restarts_clock");
    run_case("override_load");
    run_case("override_while_tracking");
    run_case("override_ignores_two");
    run_case("reset_in_wake");
    run_case("reset_in_override");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
