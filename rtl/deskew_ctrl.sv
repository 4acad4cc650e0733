// Bang-bang search and background tracking of the deskew channel's delay
// codes. After reset we walk the coarse code from mid-code in the direction
// of the detector's decision until the decision changes sign, then walk the
// fine code the same way and power the detector down with LOCKED set. With
// TRACK high the detector then wakes every N reference cycles and an
// accumulator of its decisions nudges the fine code, and with OVERRIDE high
// the codes come from CODE_IN. Only a ripple prescaler runs on every cycle
// while tracking, and the rest is clock-gated to the wakes and a poll of the
// mode pins.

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

  localparam int         SYNC_STAGES    = 2;
  localparam int         WATCHDOG_LIMIT = 96;
  localparam int         PRESCALER_BITS = 16;
  localparam int         POLL_BITS      = 8;
  localparam int         WAKE_DROPPED   = 2;
  localparam int         WAKE_TAKEN     = 4;
  localparam int         STEP_COUNT     = 4;
  localparam logic [4:0] MID_CODE       = 5'd16;

  typedef enum logic [2:0] {
    IGNORE,
    COARSE_SEARCH,
    FINE_SEARCH,
    DONE,
    OVERRIDDEN
  } phase_t;

  // interval prescaler, on the ungated clock
  // The low four bits come decoded, so that the fastest net meets one small
  // gate. The later stages are read from Q, because a load on their Q_N
  // would slow the ripple.
  logic [PRESCALER_BITS-1:0] prescale;
  logic                      prescale_low;

  ripple_prescaler #(.STAGES(PRESCALER_BITS)) prescaler (
    .clock    (CLK),
    .reset_n  (RST_N),
    .count    (prescale),
    .low_ones (prescale_low)
  );

  // gated clock of everything else
  // The mode pin synchronisers run on the first gate's clock. The rest runs
  // behind a second gate, which stays shut in a poll that finds the pins
  // as they were, so that a poll clocks eight flops and not all of them.
  logic gated_clock;
  logic gate_enable;
  logic core_clock;
  logic core_enable;

  clock_gate gate (
    .clock   (CLK),
    .enable  (gate_enable),
    .gated   (gated_clock)
  );

  clock_gate core_gate (
    .clock   (gated_clock),
    .enable  (core_enable),
    .gated   (core_clock)
  );

  // mode pin synchronisers
  logic [SYNC_STAGES-1:0] track_sync;
  logic [SYNC_STAGES-1:0] override_sync;
  logic [1:0]             interval_first;
  logic [1:0]             interval_synced;
  logic                   pins_settling;

  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      track_sync      <= '0;
      override_sync   <= '0;
      interval_first  <= '0;
      interval_synced <= '0;
    end else begin
      track_sync      <= {track_sync[0], TRACK};
      override_sync   <= {override_sync[0], OVERRIDE};
      interval_first  <= TRACK_INTERVAL;
      interval_synced <= interval_first;
    end
  end

  assign pins_settling = (track_sync[0] != track_sync[1]) || (override_sync[0] != override_sync[1])
                      || (interval_first != interval_synced);

  // reset synchroniser
  logic sync_first;
  logic running;

  always_ff @(posedge core_clock or negedge RST_N) begin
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
  logic       enter_override;
  logic       restart;

  // decision
  assign late_only      = LATE && !EARLY;
  assign early_only     = EARLY && !LATE;
  assign decided        = late_only || early_only;
  assign searching      = running && (phase == COARSE_SEARCH || phase == FINE_SEARCH);
  assign code           = (phase == FINE_SEARCH) ? FINE : COARSE;
  assign at_end         = direction_down ? (code == 5'd0) : (code == 5'd31);
  assign reversed       = direction_set && (late_only != direction_down);
  assign enter_override = running && override_sync[1] && phase != OVERRIDDEN;
  assign restart        = phase == OVERRIDDEN && !override_sync[1];
  assign watchdog_due   = running && !enter_override && (phase == IGNORE || searching)
                       && cycle_count == 7'(WATCHDOG_LIMIT - 1);
  assign freeze         = searching && !enter_override && decided && !watchdog_due
                       && (reversed || (direction_set && at_end));
  assign step           = searching && !enter_override && decided && !watchdog_due && !freeze;

  // tracking wake
  // A wake drops the decisions of its first two cycles, because the
  // detector's dividers and first stage are still settling, and takes the
  // next four.
  logic              tracking;
  logic              wake_due;
  logic              wake_active;
  logic [2:0]        wake_count;
  logic              wake_start;
  logic              wake_end;
  logic              take;
  logic signed [3:0] accumulator;
  logic              track_up;
  logic              track_down;

  always_comb begin
    case (interval_synced)
      2'd0:    wake_due = prescale_low;
      2'd1:    wake_due = prescale_low && &prescale[7:4];
      2'd2:    wake_due = prescale_low && &prescale[11:4];
      default: wake_due = prescale_low && &prescale[15:4];
    endcase
  end

  assign tracking   = running && phase == DONE && LOCKED && track_sync[1];
  assign wake_start = tracking && wake_due && !wake_active && !enter_override;
  assign take       = wake_active && !enter_override && wake_count >= 3'(WAKE_DROPPED);
  assign wake_end   = wake_active && !enter_override && wake_count == 3'(WAKE_DROPPED + WAKE_TAKEN - 1);
  assign track_up   = take && early_only && accumulator == 4'(STEP_COUNT - 1);
  assign track_down = take && late_only && accumulator == -4'(STEP_COUNT - 1);

  always_ff @(posedge core_clock) begin
    if (!running || phase != DONE || enter_override) begin
      wake_active <= 1'b0;
      wake_count  <= '0;
      accumulator <= '0;
    end else if (wake_start) begin
      wake_active <= 1'b1;
      wake_count  <= '0;
    end else if (wake_active) begin
      wake_count <= wake_count + 1'b1;
      if (wake_end)
        wake_active <= 1'b0;
      if (track_up || track_down)
        accumulator <= '0;
      else if (take && early_only)
        accumulator <= accumulator + 1'b1;
      else if (take && late_only)
        accumulator <= accumulator - 1'b1;
    end
  end

  // clock requests
  // CLK_EN follows the raw pins as well, so that their rise restarts a
  // stopped clock. Only the controller ends its own request, so a TRACK
  // dropped during a wake keeps the clock until BPD_EN has fallen. Between
  // wakes the gated clock runs one cycle in 256 to read the pins, and on
  // every cycle while a pin has woken the clock but is not yet seen, or
  // while a seen OVERRIDE has yet to take over.
  logic busy;
  logic poll_due;

  assign busy        = !running || phase != DONE || wake_active;
  assign poll_due    = prescale_low && &prescale[POLL_BITS-1:4];
  assign core_enable = busy || !tracking || wake_due || pins_settling || enter_override;
  assign gate_enable = core_enable || poll_due;
  assign CLK_EN      = !RST_N || busy || TRACK || OVERRIDE;

  // override codes
  // CODE_IN is loaded only once two samples agree, so a bus caught in
  // mid-change never reaches the lines.
  logic [9:0] code_in_first;
  logic [9:0] code_in_second;
  logic       override_load;

  always_ff @(posedge core_clock) begin
    code_in_first  <= CODE_IN;
    code_in_second <= code_in_first;
  end

  assign override_load = phase == OVERRIDDEN && override_sync[1] && code_in_first == code_in_second;

  // code counters
  // The codes also load while RST_N is low, so the first edge under reset
  // gives 16 even if the synchroniser has not yet been seen cleared (a
  // reset held from time zero). At release the synchroniser still holds
  // the load, so sampling RST_N here cannot disturb the codes.
  logic load_codes;

  assign load_codes = !running || !RST_N || restart;

  updown_counter #(.WIDTH(5)) coarse_counter (
    .clock      (core_clock),
    .load       (load_codes || override_load),
    .load_value (load_codes ? MID_CODE : code_in_second[9:5]),
    .up         (step && phase == COARSE_SEARCH && early_only),
    .down       (step && phase == COARSE_SEARCH && late_only),
    .count      (COARSE)
  );

  updown_counter #(.WIDTH(5)) fine_counter (
    .clock      (core_clock),
    .load       (load_codes || override_load),
    .load_value (load_codes ? MID_CODE : code_in_second[4:0]),
    .up         ((step && phase == FINE_SEARCH && early_only) || track_up),
    .down       ((step && phase == FINE_SEARCH && late_only) || track_down),
    .count      (FINE)
  );

  // search sequence
  // The cycle count starts at the number of synchroniser stages, so the
  // watchdog fires on the 96th rising edge after reset release, or after
  // the fall of OVERRIDE.
  always_ff @(posedge core_clock) begin
    if (!running || restart) begin
      phase          <= IGNORE;
      ignore_done    <= 1'b0;
      direction_set  <= 1'b0;
      direction_down <= 1'b0;
      cycle_count    <= 7'(SYNC_STAGES);
    end else if (enter_override) begin
      phase <= OVERRIDDEN;
    end else if (phase == IGNORE || searching) begin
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

  always_ff @(posedge core_clock or negedge RST_N) begin
    if (!RST_N) begin
      detector_on   <= 1'b1;
      LOCKED        <= 1'b0;
      RANGE_FLAG    <= 1'b0;
      WATCHDOG_FLAG <= 1'b0;
    end else if (enter_override) begin
      detector_on <= 1'b0;
      LOCKED      <= 1'b0;
    end else if (restart) begin
      detector_on   <= 1'b1;
      RANGE_FLAG    <= 1'b0;
      WATCHDOG_FLAG <= 1'b0;
    end else if (watchdog_due) begin
      detector_on   <= 1'b0;
      WATCHDOG_FLAG <= 1'b1;
    end else if (freeze && phase == FINE_SEARCH) begin
      detector_on <= 1'b0;
      LOCKED      <= reversed;
      RANGE_FLAG  <= !reversed;
    end else if (wake_start) begin
      detector_on <= 1'b1;
    end else if (wake_end) begin
      detector_on <= 1'b0;
    end
  end

  // A fine code that tracking would push past either end stays there
  always_ff @(posedge core_clock or negedge RST_N) begin
    if (!RST_N)
      TRACK_LIMIT <= 1'b0;
    else if (restart)
      TRACK_LIMIT <= 1'b0;
    else if ((track_up && FINE == 5'd31) || (track_down && FINE == 5'd0))
      TRACK_LIMIT <= 1'b1;
  end

  assign BPD_EN = detector_on || !RST_N;

endmodule
