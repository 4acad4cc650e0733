// Named cases for deskew_ctrl around the channel stand-in

module deskew_ctrl_tb;

`include "harness.svh"

// cases
task automatic late_tile;
  search(131.0);
  wait_search_end(120);
  expect_lock(10, 24, 20);
  expect_unknown_checks(40);
endtask

task automatic early_tile;
  search(-97.0);
  wait_search_end(120);
  expect_lock(20, 14, 12);
endtask

task automatic beyond_range_late;
  search(450.0);
  wait_search_end(120);
  expect_range(0, 0, 38);
endtask

task automatic beyond_range_early;
  search(-420.0);
  wait_search_end(120);
  expect_range(31, 31, 36);
endtask

// The coarse code ends at its extreme with no sign change, and the fine
// walk still finds the edge, so this must lock with no range flag.
task automatic fine_covers_late;
  search(416.0);
  wait_search_end(120);
  expect_lock(0, 9, 29);
endtask

task automatic fine_covers_early;
  search(-391.0);
  wait_search_end(120);
  expect_lock(31, 23, 28);
endtask

task automatic stuck_equal(input logic value);
  stuck = 1'b1;
  stuck_value = value;
  search(131.0);
  wait_search_end(120);
  check(watchdog_flag === 1'b1, "WATCHDOG_FLAG low");
  check(watchdog_edge == 96, $sformatf("watchdog on edge %0d, expected 96", watchdog_edge));
  check(locked === 1'b0, "LOCKED set");
  check(range_flag === 1'b0, "RANGE_FLAG set");
  check(bpd_en === 1'b0, "BPD_EN high after watchdog");
  check(coarse == 16 && fine == 16, $sformatf("codes moved to %0d/%0d", coarse, fine));
endtask

// CLK_CTRL keeps running after lock with a decision that flips every cycle.
task automatic hold_after_lock;
  logic [13:0] held;
  free_clock = 1'b1;
  search(131.0);
  wait_search_end(120);
  expect_lock(10, 24, 20);
  held = {coarse, fine, bpd_en, locked, range_flag, watchdog_flag};
  stuck = 1'b0;
  toggle_decision = 1'b1;
  repeat (40) begin
    @(posedge clk_ctrl);
    #2 check({coarse, fine, bpd_en, locked, range_flag, watchdog_flag} == held, "outputs moved after lock");
  end
endtask

// Reset lands on a stopped clock. BPD_EN and LOCKED must follow at once,
// and the codes must hold until the next CLK_CTRL edge.
task automatic reset_after_lock;
  int edges_before;
  search(131.0);
  wait_search_end(120);
  expect_lock(10, 24, 20);

  repeat (5) @(posedge reference);
  initial_skew_ps = -97.0;
  #7 rst_n = 1'b0;
  #1;
  check(bpd_en === 1'b1, "BPD_EN not raised by reset");
  check(locked === 1'b0, "LOCKED not cleared by reset");
  check(coarse == 10 && fine == 24, "codes changed without a CLK_CTRL edge");

  @(posedge clk_ctrl);
  check(coarse == 10 && fine == 24, "codes changed before the CLK_CTRL edge");
  #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d/%0d after the first edge under reset", coarse, fine));

  release_reset(2);
  wait_search_end(120);
  expect_lock(20, 14, 12);
endtask

// Reset 3 ns after a CLK_CTRL edge, while the coarse code is walking.
task automatic reset_mid_search;
  logic [4:0] coarse_held;
  search(131.0);
  repeat (7) @(posedge clk_ctrl);
  #1 coarse_held = coarse;
  check(coarse_held < 16 && coarse_held > 10, $sformatf("coarse %0d is not mid-walk", coarse_held));

  #2 rst_n = 1'b0;
  initial_skew_ps = 450.0;
  #1;
  check(bpd_en === 1'b1 && locked === 1'b0, "status not reset at once");
  check(coarse == coarse_held && fine == 16, "codes changed without a CLK_CTRL edge");
  @(posedge clk_ctrl);
  check(coarse == coarse_held, "coarse changed before the CLK_CTRL edge");
  #1 check(coarse == 16 && fine == 16, $sformatf("codes %0d/%0d after the first edge under reset", coarse, fine));

  release_reset(3);
  wait_search_end(120);
  expect_range(0, 0, 38);
endtask

// Reset from time zero, search, stall and search again, with the monitor
// checking every output bit throughout.
task automatic no_unknown_outputs;
  search(-97.0);
  wait_search_end(120);
  expect_lock(20, 14, 12);
  stuck = 1'b1;
  search(131.0);
  repeat (30) @(posedge reference);
  stuck = 1'b0;
  search(416.0);
  wait_search_end(120);
  expect_lock(0, 9, 29);
  expect_unknown_checks(150);
endtask

// Wakes at the interval that TRACK_INTERVAL selects. The stand-in tile sits
// 1 ps late at the held codes, so each wake moves the fine code by one step
// and the code dithers between 24 and 23.
task automatic track_interval_wakes(input logic [1:0] interval);
  int period;
  int count;
  period = 16 << (4 * interval);
  case_limit = 4 * period + 1000;
  search(131.0);
  wait_search_end(120);
  expect_lock(10, 24, 20);
  start_tracking(interval);
  wait_wakes(3, 4 * period + 600);
  count = wake_starts.size();
  check(count >= 3, "fewer than three wakes");
  if (count >= 3) begin
    check(wake_starts[count - 1] - wake_starts[count - 2] == period,
          $sformatf("wakes %0d CLK_CTRL edges apart, expected %0d", wake_starts[count - 1] - wake_starts[count - 2], period));
    check(wake_starts[count - 2] - wake_starts[count - 3] == period,
          $sformatf("wakes %0d CLK_CTRL edges apart, expected %0d", wake_starts[count - 2] - wake_starts[count - 3], period));
  end
  check(wake_edges == 6, $sformatf("BPD_EN high for %0d CLK_CTRL edges in a wake, expected 6", wake_edges));
  check(locked === 1'b1 && clk_en === 1'b1, "LOCKED or CLK_EN low while tracking");
  check(coarse == 10, $sformatf("coarse moved to %0d in tracking", coarse));
  check(fine == 23 || fine == 24, $sformatf("fine %0d after %0d wakes, expected 23 or 24", fine, count));
  check(track_limit === 1'b0, "TRACK_LIMIT set");
endtask

// OVERRIDE in mid-search loads CODE_IN and stops the search. Its fall starts
// a fresh search from mid-code, which ends as one from reset would.
task automatic override_in_search;
  search(131.0);
  repeat (6) @(posedge clk_ctrl);
  #3 code_in = {5'd7, 5'd29};
  override = 1'b1;
  repeat (300) @(posedge reference);
  check(coarse == 7 && fine == 29, $sformatf("codes %0d/%0d under OVERRIDE, expected 7/29", coarse, fine));
  check(bpd_en === 1'b0 && locked === 1'b0, "BPD_EN or LOCKED high under OVERRIDE");
  check(clk_en === 1'b1, "CLK_EN low under OVERRIDE");
  @(posedge reference);
  #3 override = 1'b0;
  repeat (3) @(posedge clk_ctrl);
  #1 check(bpd_en === 1'b1 && coarse == 16 && fine == 16,
           $sformatf("no fresh search after OVERRIDE fell: BPD_EN %b, codes %0d/%0d", bpd_en, coarse, fine));
  wait_search_end(120);
  check(locked === 1'b1 && coarse == 10 && fine == 24,
        $sformatf("fresh search ended at %0d/%0d, LOCKED %b", coarse, fine, locked));
  check(clk_en === 1'b0, "CLK_EN high after the fresh search");
endtask

// case selection
initial begin
  rst_n = 1'b0;
  if ($test$plusargs("list")) begin
    $display("CASE late_tile");
    $display("CASE early_tile");
    $display("CASE beyond_range_late");
    $display("CASE beyond_range_early");
    $display("CASE fine_covers_late");
    $display("CASE fine_covers_early");
    $display("CASE stuck_equal_low");
    $display("CASE stuck_equal_high");
    $display("CASE hold_after_lock");
    $display("CASE reset_after_lock");
    $display("CASE reset_mid_search");
    $display("CASE no_unknown_outputs");
    $display("CASE track_interval_16");
    $display("CASE track_interval_256");
    $display("CASE track_interval_4096");
    $display("CASE track_interval_65536");
    $display("CASE override_in_search");
    $finish(0);
  end

  if (!$value$plusargs("case=%s", case_name))
    case_name = "unnamed";

  if (case_name == "late_tile")               late_tile();
  else if (case_name == "early_tile")         early_tile();
  else if (case_name == "beyond_range_late")  beyond_range_late();
  else if (case_name == "beyond_range_early") beyond_range_early();
  else if (case_name == "fine_covers_late")   fine_covers_late();
  else if (case_name == "fine_covers_early")  fine_covers_early();
  else if (case_name == "stuck_equal_low")    stuck_equal(1'b0);
  else if (case_name == "stuck_equal_high")   stuck_equal(1'b1);
  else if (case_name == "hold_after_lock")    hold_after_lock();
  else if (case_name == "reset_after_lock")   reset_after_lock();
  else if (case_name == "reset_mid_search")   reset_mid_search();
  else if (case_name == "no_unknown_outputs") no_unknown_outputs();
  else if (case_name == "track_interval_16")    track_interval_wakes(2'b00);
  else if (case_name == "track_interval_256")   track_interval_wakes(2'b01);
  else if (case_name == "track_interval_4096")  track_interval_wakes(2'b10);
  else if (case_name == "track_interval_65536") track_interval_wakes(2'b11);
  else if (case_name == "override_in_search")   override_in_search();
  else                                        check(1'b0, "unknown case name");

  finish_case();
end

endmodule
