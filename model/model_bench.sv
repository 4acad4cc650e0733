// The model with the controller's RTL on a tile net, for the model bench's
// lock, drift, sweep and tracking runs. Plusargs choose the tables, the net,
// the planted skew and the run.

`timescale 1ns/1fs

module model_bench;

  localparam int SEARCH_LIMIT = 110;
  localparam int HELD_CYCLES  = 4;

  // A ramp moves in steps of this many cycles
  localparam int RAMP_STEP_CYCLES = 16;

  // settings
  string tables;
  string mode;
  real   cnet_pf = 1.5;
  real   drop_v = 0.1;
  real   plant_ps = 0.0;

  // supplies and bias
  real vdd;
  real vdd_drv;
  real zero = 0.0;
  real ibias = 2e-6;

  // reference and reset
  logic clk_in = 1'b0;
  logic rst_n = 1'b0;

  always #10 clk_in = ~clk_in;

  // channel, tile net and controller
  wire       clk_tile;
  wire       net_far;
  logic      clk_fb;
  wire [4:0] coarse;
  wire [4:0] fine;
  wire       bpd_en;
  wire       clk_en;
  wire       track_limit;
  logic      track = 1'b0;
  logic      override = 1'b0;
  logic [1:0] track_interval = 2'd0;
  logic [9:0] code_in = 10'd0;
  wire       late;
  wire       early;
  wire       clk_ctrl;
  wire       locked;
  wire       range_flag;
  wire       watchdog_flag;

  deskew_model #(.TILE_NET_PF(1.0)) channel (
    .VDD(vdd), .VSS(zero), .VDD_DRV(vdd_drv), .VDD_FB(vdd_drv), .IBIAS(ibias),
    .CLK_IN(clk_in), .CLK_TILE(clk_tile), .CLK_FB(clk_fb),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LATE(late), .EARLY(early), .CLK_CTRL(clk_ctrl));

  deskew_tile_net_model #(.TILE_NET_PF(1.0)) net (
    .VDD(vdd), .VDD_DRV(vdd_drv), .NEAR(clk_tile), .FAR(net_far));

  deskew_ctrl controller (
    .CLK(clk_ctrl), .RST_N(rst_n), .LATE(late), .EARLY(early),
    .TRACK(track), .TRACK_INTERVAL(track_interval), .OVERRIDE(override), .CODE_IN(code_in),
    .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
    .LOCKED(locked), .RANGE_FLAG(range_flag), .WATCHDOG_FLAG(watchdog_flag),
    .TRACK_LIMIT(track_limit));

  always @*
    clk_fb = net_far;

  // edge times
  realtime clock_time;
  realtime ref_time;
  realtime feedback_time;

  always @(posedge clk_in)
    clock_time = $realtime;

  always @(posedge channel.ref_clock)
    ref_time = $realtime;

  always @(posedge clk_fb)
    feedback_time = $realtime;

  // one search from reset
  int  search_cycles;
  real held_skew_ps;
  real held_delay_ps;

  task automatic search;
    rst_n = 1'b0;
    repeat (2) @(posedge clk_in);
    #3 rst_n = 1'b1;
    search_cycles = 0;
    while (bpd_en !== 1'b0 && search_cycles < SEARCH_LIMIT) begin
      @(posedge clk_in);
      search_cycles++;
    end
    measure_held();
  endtask

  // Skew and CLK_IN to CLK_FB delay, averaged over the held cycles
  task automatic measure_held;
    real skew_sum;
    real delay_sum;
    skew_sum = 0.0;
    delay_sum = 0.0;
    repeat (2) @(posedge clk_in);
    repeat (HELD_CYCLES) begin
      @(posedge clk_in);
      #15;
      skew_sum += (feedback_time - ref_time) * 1e3;
      delay_sum += (feedback_time - clock_time) * 1e3;
    end
    held_skew_ps = skew_sum / HELD_CYCLES;
    held_delay_ps = delay_sum / HELD_CYCLES;
  endtask

  task automatic use_tables(input string path);
    channel.load_tables(path);
    net.load_tables(path);
    vdd = channel.table_vdd;
    vdd_drv = vdd - drop_v;
  endtask

  task automatic report_search(input string prefix);
    $display("%s_locked = %0d", prefix, locked === 1'b1);
    $display("%s_range_flag = %0d", prefix, range_flag === 1'b1);
    $display("%s_watchdog_flag = %0d", prefix, watchdog_flag === 1'b1);
    $display("%s_coarse = %0d", prefix, coarse);
    $display("%s_fine = %0d", prefix, fine);
    $display("%s_search_cycles = %0d", prefix, search_cycles);
    $display("%s_skew_ps = %.3f", prefix, held_skew_ps);
    $display("%s_delay_ps = %.3f", prefix, held_delay_ps);
  endtask

  // tracking
  // Every N cycles of a tracking run print one line
  //   track PHASE INDEX FIRST_FINE LAST_FINE LOW_FINE HIGH_FINE UP DOWN MIN_SKEW MAX_SKEW LIMIT
  // over the skews of all its cycles. The ramp moves the tile supply or the
  // temperature 15 ns after CLK_IN rises, clear of every edge.
  string ramp;
  string cold_path;
  string hot_path;
  int    interval_cycles;
  int    ramp_cycle;
  int    ramp_total;
  real   ramp_drop_v;
  real   temp_from;
  real   temp_to;
  real   cycle_skew_ps;
  logic [4:0] last_fine;

  task automatic set_ramp(input real share);
    if (ramp == "supply") begin
      vdd_drv = vdd - drop_v - share * ramp_drop_v;
    end else begin
      channel.set_temperature(temp_from + share * (temp_to - temp_from));
      net.set_temperature(temp_from + share * (temp_to - temp_from));
    end
  endtask

  // The per-cycle part is a static task, because automatic ones cost more
  // than the model itself in Icarus.
  logic [4:0] first_fine;
  logic [4:0] low_fine;
  logic [4:0] high_fine;
  int  steps_up;
  int  steps_down;
  real skew_low;
  real skew_high;

  task follow(input string phase, input int intervals);
    for (int interval = 0; interval < intervals; interval++) begin
      first_fine = fine;
      low_fine = fine;
      high_fine = fine;
      steps_up = 0;
      steps_down = 0;
      skew_low = 1e9;
      skew_high = -1e9;
      repeat (interval_cycles) begin
        @(posedge clk_in);
        #15;
        cycle_skew_ps = (feedback_time - ref_time) * 1e3;
        if (cycle_skew_ps < skew_low)
          skew_low = cycle_skew_ps;
        if (cycle_skew_ps > skew_high)
          skew_high = cycle_skew_ps;
        if (fine > last_fine)
          steps_up++;
        else if (fine < last_fine)
          steps_down++;
        last_fine = fine;
        if (fine < low_fine)
          low_fine = fine;
        if (fine > high_fine)
          high_fine = fine;
        if (phase == "ramp") begin
          ramp_cycle++;
          if (ramp_cycle % RAMP_STEP_CYCLES == 0)
            set_ramp(real'(ramp_cycle) / ramp_total);
        end
      end
      $display("track %s %0d %0d %0d %0d %0d %0d %0d %.3f %.3f %0d", phase, interval, first_fine, fine,
               low_fine, high_fine, steps_up, steps_down, skew_low, skew_high, track_limit === 1'b1);
    end
  endtask

  task automatic tracking;
    int  code;
    int  lead;
    int  ramp_intervals;
    int  settle;
    int  window;

    if (!$value$plusargs("ramp=%s", ramp) || !(ramp == "supply" || ramp == "temperature"))
      $fatal(1, "model bench: tracking needs +ramp=supply or +ramp=temperature");
    if (!$value$plusargs("interval=%d", code) || code < 0 || code > 3
        || !$value$plusargs("lead=%d", lead) || !$value$plusargs("ramp_intervals=%d", ramp_intervals)
        || !$value$plusargs("settle=%d", settle) || !$value$plusargs("window=%d", window)
        || lead < 1 || ramp_intervals < 1 || settle < 1 || window < 1)
      $fatal(1, "model bench: tracking needs +interval, +lead, +ramp_intervals, +settle and +window");
    if (ramp == "supply") begin
      if (!$value$plusargs("ramp_drop=%f", ramp_drop_v))
        $fatal(1, "model bench: a supply ramp needs +ramp_drop");
    end else begin
      if (!$value$plusargs("cold=%s", cold_path) || !$value$plusargs("hot=%s", hot_path)
          || !$value$plusargs("temp_from=%f", temp_from) || !$value$plusargs("temp_to=%f", temp_to))
        $fatal(1, "model bench: a temperature ramp needs +cold, +hot, +temp_from and +temp_to");
      channel.load_temperature_tables(cold_path, hot_path);
      net.load_temperature_tables(cold_path, hot_path);
      vdd = channel.table_vdd;
      vdd_drv = vdd - drop_v;
    end
    set_ramp(0.0);

    search();
    report_search(ramp == "supply" ? "track_supply_lock" : "track_temperature_lock");

    // 16 cycles times 16 to the interval code
    interval_cycles = 16 << (4 * code);
    ramp_cycle = 0;
    ramp_total = ramp_intervals * interval_cycles;
    if (ramp_total % RAMP_STEP_CYCLES != 0)
      $fatal(1, "model bench: a ramp of %0d cycles is no whole number of %0d-cycle steps", ramp_total, RAMP_STEP_CYCLES);
    last_fine = fine;
    track_interval = 2'(code);
    track = 1'b1;
    follow("lead", lead);
    follow("ramp", ramp_intervals);
    follow("settle", settle);
    follow("window", window);
  endtask

  // runs
  real   sweep_from;
  real   sweep_to;
  real   sweep_step;

  initial begin
    if (!$value$plusargs("tables=%s", tables))
      $fatal(1, "model bench: no +tables");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model bench: no +mode");
    void'($value$plusargs("cnet=%f", cnet_pf));
    void'($value$plusargs("drop=%f", drop_v));
    void'($value$plusargs("plant=%f", plant_ps));
    channel.set_load(cnet_pf);
    channel.plant_skew(plant_ps);
    net.set_load(cnet_pf);
    use_tables(tables);

    if (mode == "lock") begin
      search();
      report_search("model");

      // drift: the codes stay, the temperature moves
      if ($value$plusargs("cold=%s", cold_path) && $value$plusargs("hot=%s", hot_path)) begin
        channel.load_temperature_tables(cold_path, hot_path);
        net.load_temperature_tables(cold_path, hot_path);
        measure_held();
        $display("model_cold_skew_ps = %.3f", held_skew_ps);
        channel.set_temperature(channel.pair_temp[1]);
        net.set_temperature(net.pair_temp[1]);
        measure_held();
        $display("model_hot_skew_ps = %.3f", held_skew_ps);
      end
    end else if (mode == "sweep") begin
      if (!$value$plusargs("from=%f", sweep_from) || !$value$plusargs("to=%f", sweep_to)
          || !$value$plusargs("step=%f", sweep_step) || sweep_step <= 0.0)
        $fatal(1, "model bench: a sweep needs +from, +to and a positive +step");
      for (int point = 0; sweep_from + point * sweep_step <= sweep_to + 1e-6; point++) begin
        plant_ps = sweep_from + point * sweep_step;
        channel.plant_skew(plant_ps);
        search();
        $display("sweep %.3f %0d %0d %0d %0d %0d %.3f", plant_ps, locked === 1'b1, range_flag === 1'b1,
                 watchdog_flag === 1'b1, coarse, fine, held_skew_ps);
      end
    end else if (mode == "track") begin
      tracking();
    end else begin
      $fatal(1, "model bench: unknown mode %s", mode);
    end
    $finish(0);
  end

endmodule
