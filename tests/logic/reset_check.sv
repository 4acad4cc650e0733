// Reset test of deskew_ctrl for Icarus, on the RTL or on the mapped netlist:
// every output must be known from the first CLK edge under reset on, through
// a search, a reset in mid-search and a reset after the flags.

`timescale 1ns/1ps

module reset_check;

  logic       clk = 1'b0;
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

  deskew_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .LATE(late), .EARLY(early),
    .TRACK(1'b0), .TRACK_INTERVAL(2'd0), .OVERRIDE(1'b0), .CODE_IN(10'd0),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag), .TRACK_LIMIT());

  // free-running controller clock, 20 ns
  always #10 clk = ~clk;

  // decisions of a late tile that turns early at a set code
  int turn_code = 12;

  always @(negedge clk) begin
    late  <= bpd_en && coarse > turn_code;
    early <= bpd_en && coarse <= turn_code;
  end

  // unknown outputs, checked on both clock phases once armed
  logic [13:0] outputs;
  logic [13:0] ever_unknown = '0;
  bit          armed = 1'b0;
  int          checks = 0;

  assign outputs = {coarse, fine, bpd_en, locked, range_flag, watchdog_flag};

  always @(posedge clk)
    if (rst_n === 1'b0)
      armed <= 1'b1;

  always @(clk) begin
    #5;
    if (armed) begin
      checks++;
      for (int bit_index = 0; bit_index < 14; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          ever_unknown[bit_index] = 1'b1;
    end
  end

  function automatic int count_ones(input logic [13:0] value);
    count_ones = 0;
    for (int bit_index = 0; bit_index < 14; bit_index++)
      count_ones += (value[bit_index] === 1'b1);
  endfunction

  initial begin
    // reset held from time zero, released between edges
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // reset in mid-search
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (60) @(posedge clk);

    // reset after the search ended
    turn_code = -1;
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (60) @(posedge clk);

    if (checks < 200)
      $display("reset check: only %0d checks", checks);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", checks < 200 ? 14 : count_ones(ever_unknown));
    $finish(0);
  end

endmodule
