// Shared testbench harness for deskew_ctrl: channel stand-in, clock, monitors

timeunit 1ns;
timeprecision 1ps;

localparam real COARSE_STEP_PS = 25.0;
localparam real FINE_STEP_PS   = 2.5;

// controller
logic       reference = 1'b1;
logic       clk_ctrl;
logic       rst_n;
logic       late = 1'b0;
logic       early = 1'b0;
logic       track = 1'b0;
logic [1:0] track_interval = 2'b00;
logic       override = 1'b0;
logic [9:0] code_in = 10'd0;
logic [4:0] coarse;
logic [4:0] fine;
logic       bpd_en;
logic       clk_en;
logic       locked;
logic       range_flag;
logic       watchdog_flag;
logic       track_limit;

deskew_ctrl dut (
  .CLK            (clk_ctrl),
  .RST_N          (rst_n),
  .LATE           (late),
  .EARLY          (early),
  .TRACK          (track),
  .TRACK_INTERVAL (track_interval),
  .OVERRIDE       (override),
  .CODE_IN        (code_in),
  .COARSE         (coarse),
  .FINE           (fine),
  .BPD_EN         (bpd_en),
  .CLK_EN         (clk_en),
  .LOCKED         (locked),
  .RANGE_FLAG     (range_flag),
  .WATCHDOG_FLAG  (watchdog_flag),
  .TRACK_LIMIT    (track_limit)
);

// reference and gated CLK_CTRL
// The gate follows CLK_EN only while CLK_CTRL is low, like the enable latch
// in the clock input. Setting free_clock keeps CLK_CTRL running.
logic clock_gate = 1'b1;
logic free_clock = 1'b0;

always #10 reference = ~reference;

always @(reference or clk_en)
  if (reference)
    clock_gate = clk_en;

assign clk_ctrl = ~reference && (clock_gate || free_clock);

// channel stand-in
// The detector compares the rising edges that leave on the reference's
// rising edge, so the decision uses the codes held at that moment and is
// sampled half a cycle later. A powered-down detector gives LATE = EARLY = 0.
real  initial_skew_ps = 0.0;
real  skew_ps;
logic stuck = 1'b0;
logic stuck_value = 1'b0;
logic toggle_decision = 1'b0;

always @*
  skew_ps = initial_skew_ps
          + COARSE_STEP_PS * ($itor(coarse) - 16.0)
          + FINE_STEP_PS * ($itor(fine) - 16.0);

always @(posedge reference) begin
  if (stuck) begin
    late  <= stuck_value;
    early <= stuck_value;
  end else if (toggle_decision) begin
    late  <= ~late;
    early <= late;
  end else begin
    late  <= bpd_en && skew_ps > 0.0;
    early <= bpd_en && skew_ps < 0.0;
  end
end

// edges since reset release
int edges_since_release = 0;
int lock_edge = -1;
int range_edge = -1;
int watchdog_edge = -1;

always @(posedge clk_ctrl) begin
  if (rst_n === 1'b1)
    edges_since_release <= edges_since_release + 1;
  #1;
  if (locked === 1'b1 && lock_edge < 0)
    lock_edge = edges_since_release;
  if (range_flag === 1'b1 && range_edge < 0)
    range_edge = edges_since_release;
  if (watchdog_flag === 1'b1 && watchdog_edge < 0)
    watchdog_edge = edges_since_release;
end

// result bookkeeping
string case_name = "";
bit    case_failed = 1'b0;
string first_reason = "";

task automatic check(input bit condition, input string reason);
  if (!condition && !case_failed) begin
    case_failed  = 1'b1;
    first_reason = reason;
  end
endtask

task automatic finish_case;
  if (case_failed)
    $display("FAIL %s: %s", case_name, first_reason);
  else
    $display("PASS %s", case_name);
  $finish(0);
endtask

// unknown outputs
// Every output bit is checked on both phases of every reference cycle from
// the first CLK_CTRL edge under reset, so the check keeps running while
// CLK_CTRL is gated off.
bit armed = 1'b0;
int unknown_checks = 0;

always @(posedge clk_ctrl)
  if (rst_n === 1'b0)
    armed <= 1'b1;

always @(reference) begin
  #5;
  if (armed) begin
    unknown_checks++;
    foreach (coarse[i]) check(coarse[i] === 1'b0 || coarse[i] === 1'b1, $sformatf("COARSE[%0d] unknown at %0t", i, $time));
    foreach (fine[i]) check(fine[i] === 1'b0 || fine[i] === 1'b1, $sformatf("FINE[%0d] unknown at %0t", i, $time));
    check(bpd_en === 1'b0 || bpd_en === 1'b1, $sformatf("BPD_EN unknown at %0t", $time));
    check(clk_en === 1'b0 || clk_en === 1'b1, $sformatf("CLK_EN unknown at %0t", $time));
    check(locked === 1'b0 || locked === 1'b1, $sformatf("LOCKED unknown at %0t", $time));
    check(range_flag === 1'b0 || range_flag === 1'b1, $sformatf("RANGE_FLAG unknown at %0t", $time));
    check(watchdog_flag === 1'b0 || watchdog_flag === 1'b1, $sformatf("WATCHDOG_FLAG unknown at %0t", $time));
    check(track_limit === 1'b0 || track_limit === 1'b1, $sformatf("TRACK_LIMIT unknown at %0t", $time));
  end
end

// case time limit
// A case that waits for long tracking intervals raises case_limit before
// the default runs out.
int case_limit = 2000;

initial begin
  int cycles;
  cycles = 0;
  while (cycles < case_limit) begin
    @(posedge reference);
    cycles++;
  end
  check(1'b0, $sformatf("no result within %0d reference cycles", case_limit));
  finish_case();
end

// reset and search helpers
// Reset is asserted and released 3 ns after a reference rising edge, in the
// low half of CLK_CTRL, so it is asynchronous to the controller's clock.
task automatic assert_reset;
  @(posedge reference);
  #3 rst_n = 1'b0;
endtask

task automatic release_reset(input int cycles_held);
  repeat (cycles_held) @(posedge reference);
  #3 rst_n = 1'b1;
  edges_since_release = 0;
  lock_edge = -1;
  range_edge = -1;
  watchdog_edge = -1;
endtask

task automatic search(input real skew);
  initial_skew_ps = skew;
  assert_reset();
  release_reset(2);
endtask

// Waits until BPD_EN falls, or gives up after the given number of cycles.
task automatic wait_search_end(input int cycles);
  int count;
  count = 0;
  while (bpd_en !== 1'b0 && count < cycles) begin
    @(posedge reference);
    count++;
  end
  check(bpd_en === 1'b0, $sformatf("BPD_EN still high after %0d cycles", cycles));
  repeat (2) @(posedge reference);
endtask

task automatic expect_lock(input int coarse_code, input int fine_code, input int edge_count);
  check(locked === 1'b1, "LOCKED low");
  check(range_flag === 1'b0, "RANGE_FLAG set");
  check(watchdog_flag === 1'b0, "WATCHDOG_FLAG set");
  check(bpd_en === 1'b0, "BPD_EN high after lock");
  check(clk_en === (track || override), $sformatf("CLK_EN %b after lock with TRACK %b", clk_en, track));
  check(coarse == coarse_code, $sformatf("COARSE %0d, expected %0d", coarse, coarse_code));
  check(fine == fine_code, $sformatf("FINE %0d, expected %0d", fine, fine_code));
  check(lock_edge == edge_count, $sformatf("locked on edge %0d, expected %0d", lock_edge, edge_count));
  check(skew_ps <= FINE_STEP_PS && skew_ps >= -FINE_STEP_PS, $sformatf("residual skew %.1f ps", skew_ps));
endtask

task automatic expect_range(input int coarse_code, input int fine_code, input int edge_count);
  check(range_flag === 1'b1, "RANGE_FLAG low");
  check(locked === 1'b0, "LOCKED set");
  check(watchdog_flag === 1'b0, "WATCHDOG_FLAG set");
  check(bpd_en === 1'b0, "BPD_EN high after range stop");
  check(coarse == coarse_code, $sformatf("COARSE %0d, expected %0d", coarse, coarse_code));
  check(fine == fine_code, $sformatf("FINE %0d, expected %0d", fine, fine_code));
  check(range_edge == edge_count, $sformatf("range flag on edge %0d, expected %0d", range_edge, edge_count));
endtask

// The monitor must have run, or a case could pass with no unknown check.
task automatic expect_unknown_checks(input int minimum);
  check(unknown_checks >= minimum, $sformatf("only %0d unknown-output checks", unknown_checks));
endtask

// wakes after lock
// A wake is BPD_EN high with LOCKED high. wake_edges counts the CLK_CTRL
// rising edges that saw BPD_EN high in the last wake, and wake_starts holds
// the CLK_CTRL edge count at each wake's first edge.
int ctrl_edges = 0;
int wake_edges = 0;
int wake_starts[$];

always @(posedge clk_ctrl) begin
  ctrl_edges++;
  if (bpd_en === 1'b1 && locked === 1'b1)
    wake_edges++;
end

always @(posedge bpd_en)
  if (locked === 1'b1) begin
    wake_starts.push_back(ctrl_edges);
    wake_edges = 0;
  end

// Starts tracking 3 ns after a reference rising edge, in the low half of CLK_CTRL.
task automatic start_tracking(input logic [1:0] interval);
  @(posedge reference);
  #3;
  track_interval = interval;
  track = 1'b1;
endtask

// Waits for the given number of whole wakes, or gives up after cycles.
task automatic wait_wakes(input int count, input int cycles);
  int target;
  int waited;
  target = wake_starts.size() + count;
  waited = 0;
  while ((wake_starts.size() < target || bpd_en !== 1'b0) && waited < cycles) begin
    @(posedge reference);
    waited++;
  end
  check(wake_starts.size() >= target && bpd_en === 1'b0,
        $sformatf("%0d of %0d wakes within %0d cycles", wake_starts.size() - target + count, count, cycles));
endtask
