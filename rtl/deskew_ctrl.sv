// Bang-bang search for the deskew channel's delay codes. After reset we walk
// the coarse code from mid-code in the direction of the detector's decision
// until the decision changes sign, then walk the fine code the same way and
// power the detector down with LOCKED set. A fine walk that ends at a code
// extreme, or a search still running when the watchdog expires, stops with
// its own flag instead.

module deskew_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       LATE,
  input  logic       EARLY,
  input  logic       TRACK,
  input  logic [1:0] TRACK_INTERVAL,
  input  logic       OVERRIDE,
  input  logic [9:0] CODE_IN,
  output logic [4:0] COARSE,
  output logic [4:0] FINE,
  output logic       BPD_EN,
  output logic       CLK_EN,
  output logic       LOCKED,
  output logic       RANGE_FLAG,
  output logic       WATCHDOG_FLAG,
  output logic       TRACK_LIMIT
);

  localparam int SYNC_STAGES    = 2;
  localparam int WATCHDOG_LIMIT = 96;

  typedef enum logic [1:0] {
    IGNORE,
    COARSE_SEARCH,
    FINE_SEARCH,
    DONE
  } phase_t;

  // reset synchroniser
  logic sync_first;
  logic running;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      {running, sync_first} <= 2'b00;
    else
      {running, sync_first} <= {sync_first, 1'b1};
  end

  // search state
  phase_t     phase;
  logic       ignore_done;
  logic       direction_set;
  logic       direction_down;
  logic [6:0] cycle_count;

  logic       late_only;
  logic       early_only;
  logic       decided;
  logic       searching;
  logic [4:0] code;
  logic       at_end;
  logic       reversed;
  logic       watchdog_due;
  logic       freeze;
  logic       step;

  // decision
  assign late_only    = LATE && !EARLY;
  assign early_only   = EARLY && !LATE;
  assign decided      = late_only || early_only;
  assign searching    = running && (phase == COARSE_SEARCH || phase == FINE_SEARCH);
  assign code         = (phase == FINE_SEARCH) ? FINE : COARSE;
  assign at_end       = direction_down ? (code == 5'd0) : (code == 5'd31);
  assign reversed     = direction_set && (late_only != direction_down);
  assign watchdog_due = running && phase != DONE && cycle_count == 7'(WATCHDOG_LIMIT - 1);
  assign freeze       = searching && decided && !watchdog_due && (reversed || (direction_set && at_end));
  assign step         = searching && decided && !watchdog_due && !freeze;

  // code counters
  // The codes also load while RST_N is low, so the first edge under reset
  // gives 16 even if the synchroniser has not yet been seen cleared (a
  // reset held from time zero). At release the synchroniser still holds
  // the load, so sampling RST_N here cannot disturb the codes.
  logic load_codes;

  assign load_codes = !running || !RST_N;

  updown_counter #(.WIDTH(5)) coarse_counter (
    .clock (CLK),
    .load  (load_codes),
    .up    (step && phase == COARSE_SEARCH && early_only),
    .down  (step && phase == COARSE_SEARCH && late_only),
    .count (COARSE)
  );

  updown_counter #(.WIDTH(5)) fine_counter (
    .clock (CLK),
    .load  (load_codes),
    .up    (step && phase == FINE_SEARCH && early_only),
    .down  (step && phase == FINE_SEARCH && late_only),
    .count (FINE)
  );

  // search sequence
  // The cycle count starts at the number of synchroniser stages, so the
  // watchdog fires on the 96th rising edge after reset release.
  always_ff @(posedge CLK) begin
    if (!running) begin
      phase          <= IGNORE;
      ignore_done    <= 1'b0;
      direction_set  <= 1'b0;
      direction_down <= 1'b0;
      cycle_count    <= 7'(SYNC_STAGES);
    end else if (phase != DONE) begin
      cycle_count <= cycle_count + 1'b1;

      if (watchdog_due) begin
        phase <= DONE;
      end else if (phase == IGNORE) begin
        ignore_done <= 1'b1;
        if (ignore_done)
          phase <= COARSE_SEARCH;
      end else if (freeze) begin
        if (phase == COARSE_SEARCH)
          phase <= FINE_SEARCH;
        else
          phase <= DONE;
        direction_set <= 1'b0;
      end else if (step && !direction_set) begin
        direction_set  <= 1'b1;
        direction_down <= late_only;
      end
    end
  end

  // status outputs
  // BPD_EN restarts the logic's own clock, so it must rise with RST_N low
  // even when no reset edge was ever seen (a two-state simulator starts with
  // the flop at 0 and RST_N already low).
  logic detector_on;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      detector_on   <= 1'b1;
      LOCKED        <= 1'b0;
      RANGE_FLAG    <= 1'b0;
      WATCHDOG_FLAG <= 1'b0;
    end else if (watchdog_due) begin
      detector_on   <= 1'b0;
      WATCHDOG_FLAG <= 1'b1;
    end else if (freeze && phase == FINE_SEARCH) begin
      detector_on <= 1'b0;
      LOCKED      <= reversed;
      RANGE_FLAG  <= !reversed;
    end
  end

  assign BPD_EN = detector_on || !RST_N;
  assign CLK_EN = BPD_EN;
  assign TRACK_LIMIT = 1'b0;

endmodule
