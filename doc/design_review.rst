Design review
=============

The plan of the channel was reviewed before any circuit was drawn. The
reviewers had the requirements and the plan only, worked concrete cases by
hand and from the kit's timing tables, and reported the faults that they
could show. A second reading of the plan added three cases (S1 to S3). The
table keeps each failing case, its severity, the fix and the test or run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The planted CLK_FB edge is about 1.5 times slower than REF, and a
       tile-side input buffer running 100 mV low let the detector settle
       with the tile 18 to 45 ps early. A detector bench driving both inputs
       alike could not show it.
     - serious
     - Two identical input stages. Each first inverter is small and runs
       from its own input's rail (VDD_FB on the tile side, VDD on the REF
       side), and later stages run from VDD. The edge-rate term is in the
       residual budget.
     - bpd bench with the real REF and planted CLK_FB edges at every corner
       (row bpd_offset), and the residual rows of calibrate.
   * - R2
     - The supply budget did not add up (about 95 uA against 100 uA) once
       the PMOS starving line, the replica driver and the detector's
       tile-side stage were counted.
     - serious
     - PMOS line from a quarter-scale DAC copy, far-end rise relaxed to
       500 ps, detector tile side on its own pin VDD_FB, CLK_CTRL stopped at
       lock.
     - supply_current row (calibrate at tt, VDD plus VDD_FB plus IBIAS).
   * - R3
     - The kit's inverters are slower cold than hot at both supply extremes,
       so the first corner set missed the slowest case and a 3 ps fine step
       became 5.3 ps there.
     - serious
     - Corners tt, ss at 1.62 V and 0 C, ff at 1.98 V and 85 C. Fine step
       aimed at 2.5 ps at tt.
     - fine_step and fine_monotonic at every corner.
   * - R4
     - With LATE equal to EARLY on every cycle the watchdog froze the codes
       at cycle 96, which met the 100-cycle row although nothing locked.
     - serious
     - Range and watchdog freezes raise flags, lock_cycles reads 104 when a
       flag is set or LOCKED never rises, and locked needs both flags low.
     - Icarus cases stuck_equal_low and stuck_equal_high, and the
       lock_cycles row.
   * - R5
     - An asynchronous reset 3 ns after a rising edge moved the codes while
       that edge was in the lines, which can split a tile clock edge.
     - serious
     - Reset clears LOCKED and raises BPD_EN at once. The codes load 16 at
       the next CLK_CTRL rising edge, and release passes two flops.
     - Icarus cases reset_after_lock and reset_mid_search, in the
       controller's tests and in the logic bench around the model. The
       reset_after_lock bench on transistors (`make reset_after_lock`,
       outside CI) asserts RST_N 3 ns after a CLK_IN edge four cycles after
       lock: no missing, extra or runt CLK_FB edge at tt, ss_cold and
       ff_hot, and the same codes after the relock (doc/design.md).
   * - R6
     - The replica's full-size first stage drove a 1/16 second stage and ran
       25 to 125 ps ahead of the tile path.
     - serious
     - The replica's first stage sees the tile's first-stage load, scaling
       starts at the second stage, and the replica's far-end capacitor is
       reduced by the detector input and the REF wiring.
     - nominal_skew row of the range bench at every corner.
   * - R7
     - The residual terms summed to 12.5 ps, not the 10 ps stated, and the
       slow corner was not worked out.
     - minor
     - Budget restated: 12.5 ps at tt, 17 ps over mismatch, 23 ps at
       ss_cold.
     - residual rows of calibrate.
   * - R8
     - fine_to_coarse uses all 31 fine steps, but the search can use only
       15 of them after a coarse freeze.
     - minor
     - The range bench also prints fine_half_to_coarse.
     - fine_half_to_coarse row of the range bench.
   * - R9
     - A calibrate run that goes all 104 cycles takes about 8.5 CPU
       minutes.
     - minor
     - The run stops four cycles after LOCKED, and signoff runs corners and
       samples side by side.
     - CI wall time and the longest bench's CPU time, in the README.
   * - S1
     - At ff_hot a fixed-drive fine line climbs only 15 x 1.75 ps = 26 ps
       against a 27 to 33 ps coarse step, so an ordinary skew ends in a
       range flag. Larger capacitors would break the 5 ps step at ss_cold.
     - serious
     - The fine inverters are starved from a fixed copy of the bias, so the
       fine step follows the coarse step over corners.
       fine_half_to_coarse must exceed 1 at every corner.
     - fine_half_to_coarse row at every corner, and the early-tile
       calibrate run at ff_hot (row function_early).
   * - S2
     - A tile 300 ps late at ss_cold needs the coarse extreme plus part of
       the fine range. The plan froze the coarse counter at 0 with the range
       flag set, so the channel reported a failure it could have corrected.
     - serious
     - After a coarse freeze at 0 or 31 the fine search runs as usual. The
       range flag is set, and LOCKED stays low, only if the fine counter
       also ends at an extreme without a sign change.
     - Icarus cases fine_covers_late and fine_covers_early, and the rows
       model_late_300 and model_early_300 of the model bench's sweep at ss_cold: both
       tiles lock on the model without a flag (CI run in the README).
   * - S3
     - The model was to be compared at the transistors' codes, so an error
       in where the model itself would lock (for example an ideal detector,
       14 ps off at ss_cold) would not be seen.
     - serious
     - The model runs its own search, with the detector offset that the bpd
       bench gives at the same corner, and delay_error_ps compares the
       locked delays that each side reaches by itself.
     - model bench at every corner: the model locks by its own search with
       the bpd bench's offset of that corner, and delay_error_ps compares
       its locked CLK_IN to CLK_FB delay with the transistors' (row
       model_delay, CI run in the README).

Each row's figures at every corner, from the last CI run, are in the
README's results table. R5's transistor run is recorded in doc/design.md.

Cases that held up under review: the sampling window and code update timing
at both code extremes, metastability at lock, the 38-cycle worst-case
search, headroom at 1.62 V, and the coarse curve's range with an offset of
about 100 DAC units.

Review of the first cut
-----------------------

The first cut's netlists and its CI run were read, and the short benches were
run at seven crossed corners on the schematic. The findings below came out of
that review. The fix column gives the figure that the named run reached, on
the extracted core unless it says otherwise, and doc/corners.md holds the
crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Mismatch run at tt: uncalibrated skew from -668 to +370 ps, samples
       5 and 6 ended at 31/31 with the range flag. Every path-wide mirror was
       a small device in weak or moderate inversion.
     - serious
     - One PMOS reference for both DACs, units at L = 4, VSN diode and feet
       in strong inversion with steered drains, long restoring inverters,
       two starved stages. Fixed: path_mismatch reads -127.9 to 157.1 ps at 3 sigma about the mean (tt, 30 samples, CI run), and all
       eight calibrate samples lock (residual 19.6 ps worst).
     - paths bench, row path_mismatch (30 samples, 3 sigma); rows
       residual_mismatch and residual_rms; ``make paths_mismatch`` (100
       samples) in the design notes.
   * - F2
     - Detector offset -28.1 ps at ss_cold with the real edges.
     - serious
     - Comparators on VDD, each against half of its own input's rail.
       Fixed for the systematic offset (row bpd_offset at every corner,
       README results table). The 30-sample spread stays open (B1).
     - rows bpd_offset, bpd_offset_tt and bpd_offset_mismatch; residual rows
       on the extracted core.
   * - F3
     - At ss, 1.62 V and 85 C the detector offset was -33.9 ps.
     - serious
     - As F2. Fixed: 1.4 ps at ss_hot_low with the earlier detector, and the
       channel locks there with a residual of 1.6 ps.
     - crossed-corner table; calibrate at ss_hot_low.
   * - F4
     - A larger VBP line would take microseconds to settle after the supply
       ramp.
     - serious
     - One VBP line at 8 uA, within 0.1 mV of its final value at reset
       release at ss_cold. The replica path's absolute delay still creeps by
       about 100 ps after release (the fine lines' bias copies start
       slowly), but the skew of the two paths stays within 0.5 ps of its
       final value from 180 ns on. Fixed for the path difference, open for
       the absolute delay.
     - calibrate waveform at ss_cold, in the design notes.
   * - F5
     - A larger VSN line (time constant 18 to 33 ns) makes the coarse search
       overshoot by 0.4 to 1.6 codes.
     - serious
     - Diode and feet at W = 1.1, L = 4.4, time constant near 7 ns. Not met
       to the letter: 10 ns after a code step about a quarter of the step is
       still missing, so the search freezes up to a third of a code late,
       which the fine travel covers (fine_half_to_coarse at least 1.35).
     - range bench, rows lock_cycles and residual at every corner.
   * - F6
     - A detector input that changes its load when BPD_EN falls moves REF by
       4 to 16 ps after lock.
     - serious
     - Tails stay on, loads switch off, and two gates balance the input
       load. Fixed: REF moves by less than 1 ps at the three corners
       (README results table) and by 0.32 ps at most at the crossings
       (extracted detector, crossed-corner table).
     - rows bpd_ref_shift and bpd_fb_shift.
   * - F7
     - An offset of 10 ps plus a 4.4 ps step and 2 ps of wiring exceeds the
       15 ps typical row.
     - minor
     - The offset at tt is held to 8 ps by row bpd_offset_tt (README results
       table). Fixed.
     - rows residual_tt and bpd_offset_tt.
   * - F8
     - At ss, 1.62 V and 85 C the earlier range was 326 ps against a planted
       skew of 154 ps.
     - serious
     - Offset of 80 units and a coarse step near 33 ps at every corner.
       Fixed: with the coarse path that gives back the replica's current,
       the earlier range is 335 ps at ss_hot_low and 310 ps at ff_hot_low,
       against the planted skew plus 3 sigma of path mismatch plus one
       step, 103 + 154 + 29 = 286 ps and 90 + 154 + 28 = 272 ps.
     - range bench at the crossings, crossed-corner table.
   * - F9
     - The fine step reached 4.81 ps at sf, 1.8 V, 27 C on the schematic.
     - minor
     - The drawn line gives 4.17 ps there. Fixed.
     - fine bench at the crossings on the extracted fine_line.
   * - F10
     - ``make calibrate`` ran the eight mismatch samples too and ended in a
       make error.
     - minor
     - It runs the nominal sample at typical only, and ``make
       calibrate_mismatch`` runs the samples. Fixed.
     - the README's two commands on a fresh clone.

Review of the built channel
---------------------------

The built channel was read block by block, and calibrate, range and bpd were
run at tt and ss_cold, with one CI run timed in a clean clone. The findings
below came out of that review. Figures without a named run are from the CI
run in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - bpd_offset_mismatch stood as out of reach on three attempts, one of
       which ran no samples, and no attempt re-centred the decision point
       (+3.9 ps at tt, +10.7 ps at ss_cold).
     - serious
     - The decision point is re-centred with the FB divider against the new
       replica: within 5.3 ps at the three corners and 11.9 ps at every
       crossing. Five more attempts, each with 30 samples at tt on the
       extracted detector, gave sigma 6.2 to 7.4 ps. Offsetting each gate in
       turn puts about 6 ps of expected sigma on the input pairs and the
       second and third stages at the detector's present current and
       wiring. Still open: -21.1 to +21.0 ps against 15 ps on the draw of
       the present bench, listed as open. It no longer claims out of
       reach, because attempts 4 and 8 only re-centred earlier designs.
     - row bpd_offset_mismatch; rows bpd_offset and bpd_offset_tt; the
       crossed-corner table; the attempt records. residual_rms reads
       18.7 ps2 against 64 on the present draw of the eight samples (68.4
       on the earlier one, whose worst sample ended 14.1 ps off).
   * - B2
     - The drift row took the larger move from the model's locked skew (half
       the span at tt), and the replica's li resistor moved REF early when
       hot (nominal_skew 51.2 ps at ff_hot_rc_high).
     - serious
     - drift_ps is the held skew at 85 C less that at 0 C from one model
       run. The replica's later stages and net are scaled to 1/6, with
       1.2 kohm of met1. Fixed: drift 10.0, 15.8 and 10.5 ps at tt, ss_cold
       and ff_hot; nominal_skew within 16.6 ps at the three corners and
       18.4 ps at ff_hot_rc_high.
     - model bench (row drift), range bench (row nominal_skew) at every
       corner and crossing, paths bench at 0 and 85 C (design notes,
       section Replica net).
   * - B3
     - After lock the skew follows the tile supply and IBIAS, and no bench
       or datasheet figure showed by how much.
     - serious
     - The hold bench locks, droops VDD_DRV and VDD_FB by 50 mV, then steps
       IBIAS by 10 % and prints both sensitivities with an edge count:
       0.18, 0.57 and 0.07 ps per mV and 0.61, 1.17 and 0.34 ps per percent
       at tt, ss_cold and ff_hot, with no lost, extra or runt edge. The
       datasheet gives them with the supply and bias stability that keeps
       the residual rows. A one-shot calibration cannot follow either, so
       the fix in the circuit is background tracking, the next work.
     - ``make hold`` at tt, ss_cold and ff_hot (outside CI), in the design
       notes, section Skew after lock.
   * - B4
     - One CI run took 172 CPU minutes, over the 120 that leave room for the
       next benches on two cores.
     - serious
     - .ci/run prints its CPU time and the run minutes of each bench. The
       sweep runs inside the model bench on its tables, the detector, paths
       and fine runs are shorter, the supply ramps in 50 ns, the channel's
       benches run on KLU, and signoff takes half of the cores. Still
       open: 167 CPU minutes in the last run (commit cfef6f2), 122 for
       the same figures at 2901327, listed.
     - the CPU line of .ci/run; run minutes by bench in the README.
   * - B5
     - calibrate's post script read a cut waveform as a failed lock and
       exited 0.
     - minor
     - Every deck writes its run's end, and every post script and table
       reader fails on a waveform that stops short of it. Fixed.
     - tests with cut waveforms for calibrate, range, fine,
       reset_after_lock, hold and the model's table runs.
   * - B6
     - The README gave no pins, supplies, bias or reset sequence, a missing
       PDK_ROOT gave an obscure error, benches printed nothing for minutes,
       and some figures differed between documents.
     - minor
     - An integration section, a PDK_ROOT check before anything uses the
       kit, a line from every bench target, and figures given by the README
       and the datasheet from one CI run, which the other documents point
       to. Fixed.
     - the README's two commands on a fresh clone.
   * - B7
     - The coarse DAC's 15 to 16 carry had no mismatch run at ff_hot, where
       its margin is smallest.
     - minor
     - Range bench at ff_hot over eight samples: fine_half_to_coarse 1.087
       at least (sample 5, whose largest step, 40.0 ps, is the 23 to 24
       carry). Met, with 9 % to spare.
     - ``make carry_mismatch`` (outside CI), in the design notes.
   * - B8
     - The documents called IBIAS calibrated out, marked the rms stretch
       met without naming tt, and took the model's drift for the slow
       corner's.
     - minor
     - README and datasheet corrected, in words.
     - no run of the project's own.

Review of the revised plan
--------------------------

The revised plan for tracking, code override and several tiles was read
against the built channel and the kit's Liberty, resistor models and Magic's
capacitance table. T2 bears on the replica, T1, T3 and T4 on background
tracking, and T5 on the two-tile work, which will be covered with the part
it guards.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T2
     - 3.2 kohm of metal is millimetres of wire with several times the
       scaled net's capacitance, so a metal replica means a 1/6 scale and
       about 14 uA more, which tracking would push past 100 uA.
     - serious
     - Replica at 1/6 with a met1 net (13.5 uA more), and 7 uA given back in
       the coarse lines' steering windows and the head line's own
       reference. Fixed: supply_current 85.1 uA at tt, leaving 15 uA for
       the detector's duty and the controller's clock while tracking.
     - supply_current row; drift and nominal_skew rows; design notes,
       section Supply current.
   * - T1
     - Tracking at N = 4096 keeps CLK_CTRL running at 50 MHz, and a flop of
       the kit draws about 1.3 uA at that rate. A 16-bit interval counter
       alone would take 21 uA and the whole controller clocked every cycle
       about 150 uA, so tracking would pass 100 uA.
     - serious
     - A 16-stage ripple prescaler of the kit's flops times the interval,
       and the rest of the controller runs behind two of the kit's gating
       cells, open during reset, the search, override and wakes and for one
       cycle in 256 to read the pins. The controller draws 5.006 uA at
       N = 4096 (flow bench), 0.006 uA over its 5 uA and listed, and the
       channel with it 93.8 uA at tt.
     - row controller_current (flow bench, report_power of the routed
       netlist with its activity at N = 4096); goal supply_track_4096_ua
       over it and row track_supply_analog.
   * - T3
     - A TRACK dropped two cycles into a wake would let CLK_EN stop the
       clock with BPD_EN still high, leaving the detector on at 2.5 mA.
     - serious
     - CLK_EN is the OR of the controller's own request and the raw TRACK
       and OVERRIDE pins. The pins restart a stopped clock, but only the
       controller ends its request, once the wake is over and BPD_EN is
       low. Fixed.
     - logic bench cases track_dropped_in_wake (TRACK dropped at each
       cycle of a wake), track_restarts_clock and override_restarts_clock.
   * - T4
     - A tracking run on transistors at every corner and over mismatch
       would cost about 270 CPU minutes in CI against 150.
     - serious
     - Tracking is judged at every corner on the model (supply and 0 to
       85 C ramps) and on transistors at tt once in CI, and the channel's
       benches run on KLU. The track bench at ss_cold and ff_hot is a make
       target with recorded results. CI took 122 CPU minutes (commit
       2901327, signoff on four of eight cores).
     - rows track_residual, track_edges and track_supply_analog (tt); rows
       track_model_supply and track_model_temperature (every corner);
       ``make track``, in the design notes; the CPU line of .ci/run.
