// Reset test of deskew_ctrl for Icarus, on the RTL or on the mapped netlist:
// every output must be known from the first CLK edge under reset on, through
// a search, tracking wakes, an override and resets in each of them.

`timescale 1ns/1ps

module reset_check;

  localparam int OUTPUTS = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic       early = 1'b0;
  logic       track = 1'b0;
  logic [1:0] track_interval = 2'b00;
  logic       override = 1'b0;
  logic [9:0] code_in = 10'd0;
  wire  [4:0] coarse;
  wire  [4:0] fine;
  wire        bpd_en;
  wire        clk_en;
  wire        locked;
  wire        range_flag;
  wire        watchdog_flag;
  wire        track_limit;

  deskew_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .LATE(late), .EARLY(early),
    .TRACK(track), .TRACK_INTERVAL(track_interval), .OVERRIDE(override), .CODE_IN(code_in),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag),
    .TRACK_LIMIT(track_limit));

  // free-running controller clock, 20 ns
  always #10 clk = ~clk;

  // Decisions of a tile that lines up between fine codes 20 and 21 at
  // coarse 12. Moving the target past an end sends tracking to TRACK_LIMIT,
  // or a search to RANGE_FLAG.
  int target_coarse = 12;
  int target_fine = 20;
  bit tile_late;

  always @* tile_late = (int'(coarse) - target_coarse) * 32 + int'(fine) - target_fine > 0;

  always @(negedge clk) begin
    late  <= bpd_en && tile_late;
    early <= bpd_en && !tile_late;
  end

  // unknown outputs, checked on both clock phases once armed
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] ever_unknown = '0;
  bit                 armed = 1'b0;
  int                 checks = 0;
  int                 wakes = 0;

  assign outputs = {coarse, fine, bpd_en, clk_en, locked, range_flag, watchdog_flag, track_limit};

  always @(posedge clk)
    if (rst_n === 1'b0)
      armed <= 1'b1;

  always @(clk) begin
    #5;
    if (armed) begin
      checks++;
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          ever_unknown[bit_index] = 1'b1;
    end
  end

  // The sequence must reach each mode, or its unknown checks prove little
  bit limit_seen = 1'b0;
  bit override_seen = 1'b0;

  always @(posedge bpd_en)
    if (locked === 1'b1)
      wakes++;

  always @(posedge track_limit)
    limit_seen = 1'b1;

  always @(coarse or fine)
    if (override === 1'b1 && {coarse, fine} == code_in)
      override_seen = 1'b1;

  function automatic int count_ones(input logic [OUTPUTS-1:0] value);
    count_ones = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      count_ones += (value[bit_index] === 1'b1);
  endfunction

  task automatic pulse_reset;
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
  endtask

  bit covered;

  initial begin
    // reset held from time zero, released between edges
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // reset in mid-search
    pulse_reset();
    repeat (60) @(posedge clk);

    // tracking at 16 cycles, a dither and then a walk to TRACK_LIMIT
    #3 track = 1'b1;
    repeat (400) @(posedge clk);
    target_fine = 40;
    repeat (400) @(posedge clk);
    target_fine = 20;

    // reset two edges into a wake
    repeat (40)
      if (bpd_en !== 1'b1)
        @(posedge clk);
    repeat (2) @(posedge clk);
    pulse_reset();
    repeat (400) @(posedge clk);

    // override, a new code under it, and the search after it
    #3 code_in = {5'd3, 5'd27};
    override = 1'b1;
    repeat (300) @(posedge clk);
    #3 code_in = {5'd28, 5'd2};
    repeat (10) @(posedge clk);
    #3 override = 1'b0;
    repeat (60) @(posedge clk);

    // reset under override, then the search after it
    #3 override = 1'b1;
    repeat (300) @(posedge clk);
    pulse_reset();
    repeat (30) @(posedge clk);
    #3 override = 1'b0;
    repeat (60) @(posedge clk);

    // reset after the search ended with a flag
    #3 track = 1'b0;
    target_coarse = -1;
    pulse_reset();
    repeat (60) @(posedge clk);

    covered = checks >= 4000 && wakes >= 8 && limit_seen && override_seen;
    if (!covered)
      $display("reset check: %0d checks, %0d wakes, TRACK_LIMIT seen %b, override seen %b",
               checks, wakes, limit_seen, override_seen);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", covered ? count_ones(ever_unknown) : OUTPUTS);
    $finish(0);
  end

endmodule
