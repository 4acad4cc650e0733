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
     - Icarus cases reset_after_lock and reset_mid_search. The recorded
       transistor run of a reset, counting CLK_FB edges, is still open.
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
     - Icarus cases fine_covers_late and fine_covers_early. The 300 ps
       runs at ss_cold on the model wait for the model.
   * - S3
     - The model was to be compared at the transistors' codes, so an error
       in where the model itself would lock (for example an ideal detector,
       14 ps off at ss_cold) would not be seen.
     - serious
     - The model runs its own search, with the detector offset that the bpd
       bench gives at the same corner, and delay_error_ps compares the
       locked delays that each side reaches by itself.
     - Open: the model is not built yet, and the rule stands in its pending
       entry.

Each row's figures at every corner, from the last CI run, are in the
README's results table. Of the rows above, the mismatch run (residual_mismatch)
is not met yet, and R5's transistor run and S2's and S3's model runs wait for
parts that are not built.

Cases that held up under review: the sampling window and code update timing
at both code extremes, metastability at lock, the 38-cycle worst-case
search, headroom at 1.62 V, and the coarse curve's range with an offset of
about 100 DAC units.
