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
  else                                        check(1'b0, "unknown case name");

  finish_case();
end

endmodule
