// Self-checking testbench of deskew_ctrl around the channel's real-number
// model, with typical tables. Every case starts from reset and prints one
// PASS or FAIL line, and the run ends with the count of failed cases.

`timescale 1ns/1fs

module channel_check;

  localparam int SEARCH_LIMIT = 110;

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
  wire       clk_en;
  wire       model_late;
  wire       model_early;
  wire       clk_ctrl;
  wire       locked;
  wire       range_flag;
  wire       watchdog_flag;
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
    .TRACK(1'b0), .TRACK_INTERVAL(2'd0), .OVERRIDE(1'b0), .CODE_IN(10'd0),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag), .TRACK_LIMIT());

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

  always @(posedge clk_ctrl) begin
    ctrl_edges++;
    if (rst_n === 1'b1)
      edges_since_release++;
    #1;
    if (watchdog_flag === 1'b1 && watchdog_edge < 0)
      watchdog_edge = edges_since_release;
  end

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

  // case bookkeeping
  int    failures = 0;
  bit    case_failed;
  string first_reason;

  task automatic check(input bit condition, input string reason);
    if (!condition && !case_failed) begin
      case_failed = 1'b1;
      first_reason = reason;
    end
  endtask

  task automatic begin_case;
    case_failed = 1'b0;
    first_reason = "";
    stuck = 1'b0;
  endtask

  task automatic end_case(input string name);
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

  function automatic real held_skew;
    return (feedback_time - ref_time) * 1e3;
  endfunction

  task automatic expect_lock;
    check(locked === 1'b1, "LOCKED low");
    check(range_flag === 1'b0, "RANGE_FLAG set");
    check(watchdog_flag === 1'b0, "WATCHDOG_FLAG set");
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
    @(posedge clk_ctrl);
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
    repeat (6) @(posedge clk_ctrl);
    #1 coarse_held = coarse;
    check(coarse_held < 16, $sformatf("coarse %0d is not walking", coarse_held));
    @(posedge clk_in);
    shortest_phase = 1e9;
    #3 rst_n = 1'b0;
    #1;
    check(bpd_en === 1'b1 && locked === 1'b0, "status not reset at once");
    check(coarse == coarse_held, "coarse changed without a CLK_CTRL edge");
    @(posedge clk_ctrl);
    #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d, %0d after the first edge under reset", coarse, fine));
    channel.plant_skew(-150.0);
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    wait_search_end();
    expect_lock();
    check(shortest_phase > 8.0, $sformatf("tile clock phase of %.3f ns", shortest_phase));
  endtask

  // run
  string tables;

  initial begin
    if (!$value$plusargs("tables=%s", tables))
      $fatal(1, "channel check: no +tables");
    channel.load_tables(tables);
    net.load_tables(tables);
    vdd = channel.table_vdd;
    vdd_drv = vdd;

    begin_case(); late_tile();             end_case("late_tile");
    begin_case(); early_tile();            end_case("early_tile");
    begin_case(); beyond_range_late();     end_case("beyond_range_late");
    begin_case(); beyond_range_early();    end_case("beyond_range_early");
    begin_case(); stuck_equal(1'b0);       end_case("stuck_equal_low");
    begin_case(); stuck_equal(1'b1);       end_case("stuck_equal_high");
    begin_case(); reset_after_lock();      end_case("reset_after_lock");
    begin_case(); reset_mid_search();      end_case("reset_mid_search");

    $display("cases = 8");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
