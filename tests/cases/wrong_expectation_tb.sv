// Deliberately wrong expectation, so the runner's own check sees a failure

module wrong_expectation_tb;

`include "harness.svh"

// A late tile of 131 ps locks at coarse 10, not 11.
initial begin
  rst_n = 1'b0;
  if ($test$plusargs("list")) begin
    $display("CASE late_tile_wrong_code");
    $finish(0);
  end

  case_name = "late_tile_wrong_code";
  search(131.0);
  wait_search_end(120);
  expect_lock(11, 24, 20);
  finish_case();
end

endmodule
