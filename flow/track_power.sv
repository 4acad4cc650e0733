// Tracking activity of the routed controller for the flow's power report.
// The controller locks on a stand-in tile and tracks at 4096 cycles. The
// dump covers whole intervals, each with one wake, from a quiet moment just
// before a wake to the same moment before a later one.

`timescale 1ns/1ps

module track_power;

  localparam real PERIOD_NS  = 20.0;
  localparam int  INTERVAL   = 4096;
  localparam int  INTERVALS  = 3;
  localparam int  LOCK_LIMIT = 200;

  // controller
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic       early = 1'b0;
  wire  [4:0] coarse;
  wire  [4:0] fine;
  wire        bpd_en;
  wire        clk_en;
  wire        locked;
  wire        range_flag;
  wire        watchdog_flag;
  wire        track_limit;

  // reference and CLK_CTRL behind the enable latch of the clock input
  logic reference = 1'b1;
  logic enable_latched = 1'b1;
  wire  clk_ctrl;

  always #(PERIOD_NS / 2) reference = ~reference;

  always @(reference or clk_en)
    if (reference)
      enable_latched = clk_en;

  assign clk_ctrl = !reference && enable_latched;

  deskew_ctrl dut (
    .CLK(clk_ctrl), .RST_N(rst_n), .LATE(late), .EARLY(early),
    .TRACK(1'b1), .TRACK_INTERVAL(2'b10), .OVERRIDE(1'b0), .CODE_IN(10'd0),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag),
    .TRACK_LIMIT(track_limit));

  // Stand-in tile 1 ps late at coarse 10 and fine 24, with steps of 25 and
  // 2.5 ps, so that the fine code dithers between 23 and 24 at every wake.
  real skew_ps;

  always @*
    skew_ps = 131.0 + 25.0 * ($itor(coarse) - 16.0) + 2.5 * ($itor(fine) - 16.0);

  always @(posedge reference) begin
    late  <= bpd_en === 1'b1 && skew_ps > 0.0;
    early <= bpd_en === 1'b1 && skew_ps < 0.0;
  end

  // edges, wakes and code moves in the dump window
  bit      dumping = 1'b0;
  int      window_edges = 0;
  int      window_wakes = 0;
  int      window_moves = 0;
  realtime wake_time = -1.0;

  always @(posedge clk_ctrl)
    if (dumping)
      window_edges++;

  always @(posedge bpd_en)
    if (locked === 1'b1) begin
      wake_time = $realtime;
      if (dumping)
        window_wakes++;
    end

  always @(fine)
    if (dumping)
      window_moves++;

  // The end of the window is marked by a change of our own, so that the
  // dump's last time stamp is the window's end.
  logic window_end = 1'b0;

  realtime start_time;
  int      cycles;
  string   dump;

  initial begin
    if (!$value$plusargs("dump=%s", dump))
      $fatal(1, "track power: no +dump");

    repeat (3) @(posedge reference);
    #3 rst_n = 1'b1;

    cycles = 0;
    while (locked !== 1'b1 && cycles < LOCK_LIMIT) begin
      @(posedge reference);
      cycles++;
    end
    if (locked !== 1'b1)
      $fatal(1, "track power: no lock within %0d cycles", LOCK_LIMIT);
    $display("lock_cycles = %0d", cycles);

    cycles = 0;
    while (wake_time < 0.0 && cycles < 2 * INTERVAL) begin
      @(posedge reference);
      cycles++;
    end
    if (wake_time < 0.0)
      $fatal(1, "track power: no wake within %0d cycles of lock", 2 * INTERVAL);
    #(wake_time + INTERVAL * PERIOD_NS - 5.0 - $realtime);
    start_time = $realtime;
    $dumpfile(dump);
    $dumpvars(2, dut);
    $dumpvars(0, window_end);
    dumping = 1'b1;

    #(INTERVALS * INTERVAL * PERIOD_NS);
    window_end = 1'b1;
    dumping = 1'b0;
    $dumpflush;

    $display("window_start_ns = %0.3f", start_time);
    $display("window_ns = %0.3f", $realtime - start_time);
    $display("interval_ns = %0.3f", INTERVAL * PERIOD_NS);
    $display("window_edges = %0d", window_edges);
    $display("window_wakes = %0d", window_wakes);
    $display("window_moves = %0d", window_moves);
    $finish(0);
  end

endmodule
