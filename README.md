# Veelock deskew channel

Veelock is a hard clock-deskew IP for SKY130. One channel takes the 50 MHz
reference, delays it through a coarse and a fine delay line and drives a
compute tile's clock net. At power-up a bang-bang loop compares the far end of
the tile net with a replica of the same path, held at mid-code, and steps the
codes until the two rising edges line up. After lock the detector is powered
down and the codes are held, so the channel draws only its bias and switching
current. With TRACK high the controller then wakes the detector every N
reference cycles and moves the fine code by a step where the skew has drifted,
and with OVERRIDE high a host loads the codes itself.

    CLK_IN -> clock_input -+-> coarse_dac/coarse_line -> fine_line -> tile_driver -> CLK_TILE ~~tile net~~> CLK_FB -+
                           |                                                                                     bpd -> LATE/EARLY -> deskew_ctrl
                           +-> coarse_dac/coarse_line -> fine_line -> replica_driver (1/6 load) -> REF ---------------+          |
                           |      (codes tied to 16)       (16)                                                                   |
                           |   both coarse DACs share one PMOS reference (bias)                                                   |
                           +-> CLK_CTRL (inverted, gated by CLK_EN) ----------------------------------------> controller clock  |
                                              COARSE[4:0], FINE[4:0], BPD_EN, CLK_EN <---------------------------------------------+

Every analog block is a hand-written SPICE subcircuit on the PDK's 1.8 V
devices (spice/). The detector (bpd) and the fine delay line are also drawn,
by Magic scripts from the kit's device generators (layout/), and every bench
of the channel simulates their extracted netlists. The controller is
synthesisable SystemVerilog for sky130_fd_sc_hd (rtl/), and runs inside
ngspice through d_cosim and Verilator in the benches. The design notes in
doc/ explain how it works, and doc/corners.md holds the runs at crossed
corners.

## Results

The table is taken from one run of `.ci/run` on a clean clone of commit
cfef6f2 with an empty HOME (`signoff run` on signoff/bpd.toml,
signoff/deskew.toml and signoff/fine_line.toml). The earlier runs of
commits f7289b4, 2901327 and bfd56b6, whose circuits, benches and logic are
the same, gave the same figures. In the channel's benches bpd and fine_line are the extracted
netlists of their drawn layouts, and every other block is its schematic with
estimated wire loads. That is the view named "extracted core" below
(signoff's own table calls it "schematic", because some blocks are not drawn
yet). Each drawn block's own configuration passes its DRC, LVS and
extraction (SIGNOFF PASS for bpd and fine_line). The channel's verdict is
SIGNOFF OPEN with two rows in signoff/pending: bpd_offset_mismatch, the
detector's spread, and controller_current, the controller's
current while tracking, 5.006 uA against 5. The model's rows compare the
model, with tables from block runs of the extracted core at the same corner,
against the transistors.

| Row | Bench, figure | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| function_tt | calibrate, locked | 1 | 1 | | | extracted core | met |
| function | calibrate, locked | 1 | 1 | 1 | 1 | extracted core | met |
| residual_tt | calibrate, residual_ps | 15 ps max | 0.16 | | | extracted core | met |
| residual | calibrate, residual_ps | 30 ps max | 0.16 | 5.02 | 1.53 | extracted core | met |
| residual_mismatch | calibrate, residual_ps, 8 samples at tt | 30 ps max | 0.49 to 8.92 | | | extracted core | met |
| lock_cycles | calibrate, lock_cycles | 100 max | 18 | 17 | 15 | extracted core | met |
| supply_current | calibrate, idd_locked_ua | 100 uA max | 85.1 | | | extracted core | met |
| range_earlier | range, earlier_ps | 300 ps min | 359.4 | 358.1 | 355.2 | extracted core | met |
| range_later | range, later_ps | 300 ps min | 428.2 | 432.8 | 414.3 | extracted core | met |
| fine_overlap | range, fine_to_coarse | 1 min | 3.83 | 4.07 | 3.36 | extracted core | met |
| fine_step | fine, max_step_ps | 5 ps max | 4.01 | 4.24 | 3.47 | extracted fine_line | met |
| fine_monotonic | fine, min_step_ps | 0 ps min | 3.62 | 3.83 | 3.31 | extracted fine_line | met |
| fine_half_to_coarse | range, fine_half_to_coarse | 1 min | 1.72 | 1.87 | 1.42 | extracted core | met (project row) |
| nominal_skew | range, nominal_skew_ps | -30 to 30 ps | 4.9 | 16.6 | -1.4 | extracted core | met (project row) |
| function_early | calibrate_early, locked | 1 | | | 1 | extracted core | met (project row) |
| bpd_offset | bpd, offset_ps | -15 to 15 ps | -0.20 | 5.27 | -0.19 | extracted bpd | met (project row) |
| bpd_offset_tt | bpd, offset_ps | -8 to 8 ps | -0.20 | | | extracted bpd | met (project row) |
| bpd_offset_mismatch | bpd, offset_ps, 3 sigma about the mean of 30 samples at tt | -15 to 15 ps | -21.1 to 21.0 | | | extracted bpd | not met, open in signoff/pending |
| bpd_ref_shift | bpd, ref_shift_ps, BPD_EN falling | -1 to 1 ps | -0.27 | -0.27 | -0.26 | extracted bpd | met (project row) |
| bpd_fb_shift | bpd, fb_shift_ps, BPD_EN falling | -1 to 1 ps | -0.03 | -0.03 | -0.03 | extracted bpd | met (project row) |
| bpd_ref_shift_rise | bpd, ref_shift_rise_ps, BPD_EN rising | -1 to 1 ps | 0.26 | -0.23 | 0.26 | extracted bpd | met (project row) |
| bpd_fb_shift_rise | bpd, fb_shift_rise_ps, BPD_EN rising | -1 to 1 ps | 0.03 | -0.03 | 0.03 | extracted bpd | met (project row) |
| path_mismatch | paths, path_skew_ps, 3 sigma about the mean of 30 samples at tt | -200 to 200 ps | -136.6 to 172.0 | | | extracted core | met (project row) |
| track_residual | track, track_residual_ps, N = 16, after a 50 mV tile supply droop | 15 ps max | 5.30 | | | extracted core | met (project row) |
| track_edges | track, track_edge_errors | 0 max | 0 | | | extracted core | met (project row) |
| track_supply_analog | track, idd_track_4096_ua | 100 uA max | 88.8 | | | extracted core | met (project row) |
| controller_current | flow, controller_track_ua, N = 4096 | 5 uA max | 5.006 | | | routed logic, typical Liberty | not met, in signoff/pending |
| supply_track_4096_ua (goal) | track_supply_analog plus controller_current | 100 uA max | 93.8 | | | extracted core and routed logic | met (project goal) |
| residual_rms | calibrate, residual_sq_ps2, mean of 8 samples | 64 ps2 max | 18.7 | | | extracted core | stretch, met at tt, fails at ss_cold |
| model_delay | model, delay_error_ps | 10 ps max | 3.04 | 2.50 | 1.30 | model against extracted core | met |
| drift | model, drift_ps, skew at 85 C less skew at 0 C | 40 ps max | 10.0 | 15.8 | 10.5 | model | stretch, met |
| sweep_failures | model, sweep_failures, -600 to +600 ps in 10 ps steps | 0 max | 0 | 0 | 0 | model | met (project row) |
| model_late_300 | model, late_300_locked | 1 | | 1 | | model | met (project row) |
| model_early_300 | model, early_300_locked | 1 | | 1 | | model | met (project row) |
| track_model_supply | model, track_supply_skew_ps, a further 100 mV tile supply ramp | 30 ps max, 15 at tt | 2.51 | 8.31 | 1.91 | model | met (project rows) |
| track_model_temperature | model, track_temperature_skew_ps, 0 to 85 C ramp | 30 ps max, 15 at tt | 1.90 | 7.97 | 1.63 | model | met (project rows) |
| logic_bench | logic, failures, 21 cases | 0 max | 0 | | | RTL and model | met |
| logic_reset | logic, unknown_outputs | 0 max | 0 | | | RTL and mapped netlist | met |
| flow_setup | flow, setup_slack_ns | 0 ns min | 0.152 | | | routed logic, slow and fast Liberty with 5% derate | met |
| flow_hold | flow, hold_slack_ns | 0 ns min | 0.120 | | | routed logic, slow and fast Liberty with 5% derate | met |
| flow_violations | flow, route_violations | 0 max | 0 | | | routed logic | met |

The five planted faults are caught (signoff's faults group). The fine line's
bit 3 and bit 4 code lines crossed, in both its schematic and its drawing,
fail fine_monotonic at every corner. The coarse DAC's bit 3 and bit 4
steering switches crossed shrink the model's earlier range at ss_cold, so
the 300 ps late tile ends with the range flag (model_late_300). The fine
counter's up and down enables swapped, and the tracking accumulator stepping
the fine code the wrong way, each fail the logic bench. These four are in
signoff/deskew.toml. One varactor unit of the drawn fine line wired to the
neighbouring bit's line fails LVS (signoff/fine_line.toml).

The residual_rms stretch row reads 18.7 ps2 where the run of 246dd9d read
68.4. The nominal calibrate runs did not move by 0.01 ps, while sample 1
went from 14.1 to 0.49 ps, so the fixed seeds now draw other mismatch for the
channel's devices. The likely cause is the one more kit cell that the decks
hold ahead of the channel (the buffer of CLK_EN, and in the bpd bench the
buffer of BPD_EN). The samples are therefore other samples, not a better
design, and the detector spread that set the old figure is still open
(bpd_offset_mismatch, now -21.1 to 21.0 ps on its own new draw).

Other figures of the same run. The planted tile starts 79.0 ps late at tt,
150.8 ps at ss_cold and 47.6 ps at ff_hot (calibrate, uncal_ps, on the first
REF edge after release) and locks at coarse and fine 11, 23, then 8, 19 and
13, 22. The supply after lock is 78.9 and 96.6 uA at ss_cold and ff_hot. The
largest coarse step is 31.9, 31.4 and 32.9 ps (range), the fine range is
118.4, 125.9 and 105.2 ps (fine), and the detector resolves in 1.08, 2.08 and
0.85 ns at its closest tested time difference (bpd, resolve_ps, now with
BPD_EN through a kit buffer as in the channel). The early tile at ff_hot
starts 45.4 ps early and locks at coarse 19, fine 12 with a residual of
3.6 ps (calibrate_early). The model locks at 12, 18 at tt and at the
transistors' codes at ss_cold and ff_hot, and the transistors' locked CLK_IN
to CLK_FB delay is 3780.4, 4544.3 and 3415.9 ps (model bench). On the model
the held skew is -1.3 and +8.8 ps at 0 and 85 C at tt, +5.0 and +20.8 ps at
ss_cold and -8.9 and +1.6 ps at ff_hot. The tables give a planted skew from
-439 to +343 ps at tt, -451 to +332 ps at ss_cold and -422 to +345 ps at
ff_hot on the nominal net (model bench, sweep). While tracking, the track
bench at tt steps the fine code from 23 to 22 before the droop, then to 21
and back to 22 after it, with 79 REF edges counted and none lost; its current
between wakes is 85.6 uA and a wake adds 261.8 pC. The controller is 429
cells with 84 flops and two gating cells (flow bench). The runs outside CI
(the hold bench, the reset after lock, the tracking bench at ss_cold and
ff_hot, the coarse carry over mismatch, the 100-sample paths run and the
crossed corners) are in the design notes and doc/corners.md.

The whole of `.ci/run` took 3078 s of wall time on 8 cores and 167 CPU
minutes (its own line: user and system time of the script and every child),
with signoff on four cores. That is over the 150 CPU minutes that CI on two
cores allows, and an open item in signoff/pending. The same figures cost 122
CPU minutes in the run of 2901327 (2198 s) and 160 in that of bfd56b6
(2928 s), with signoff on four cores each time, and 173 in that of f7289b4
with signoff on all eight. Simulations side by side slow each other on this
machine: this run's calibrate deck at tt took 242 s within it, and 137 s
alone and 202 to 219 s beside a second copy when run again from a copy of
its folder. The run minutes of each bench,
summed over its single-thread ngspice runs from their decks' and logs' file
times, are printed by CI:

| Configuration, bench | Runs | Run minutes |
|---|---|---|
| deskew, calibrate (three corners, eight samples) | 11 | 39.8 |
| deskew, model (tables, transistor lock, tables at 0 and 85 C, sweep, tracking) | 36 | 43.3 |
| deskew, range | 3 | 14.6 |
| deskew, bpd (three corners, 30 samples) | 33 | 12.2 |
| deskew, paths (30 samples) | 30 | 8.1 |
| deskew, track | 1 | 8.9 |
| deskew, calibrate_early | 1 | 3.8 |
| deskew, fine | 3 | 2.9 |
| deskew, fault coarse_dac_crossed_bits (model at ss_cold) | 12 | 17.1 |
| deskew, fault fine_swapped_weights (fine) | 3 | 4.5 |
| fine_line, fine | 3 | 3.2 |
| bpd, bpd | 3 | 1.3 |

The 155 run minutes of the channel and the 4.5 of the drawn blocks sit under
the 167 CPU minutes of the whole run, which also holds the build, the tests,
the logic bench, the two logic faults and the flow.

## Integrating the channel

The channel is two parts: the analog macro `deskew` (spice/deskew.spice) and
its controller `deskew_ctrl` (rtl/deskew_ctrl.sv), which goes through the chip's
digital flow on sky130_fd_sc_hd. The datasheet (doc/datasheet.md) has the pin
tables, the operating conditions and every measured figure. The chip must
provide the following.

| Item | What the chip provides |
|---|---|
| VDD | core supply of the lines, bias, replica path and detector, 1.62 to 1.98 V |
| VDD_DRV | tile clock driver supply, from VDD down to 100 mV below it |
| VDD_FB | the tile's own supply at the far end of the tile net, because the detector judges CLK_FB at VDD_FB/2 |
| IBIAS | 2.0 uA sourced into the pin, the value at which every row was shown. A higher IBIAS shortens both delay lines and the correction range with them: at ff, 1.62 V and 85 C an IBIAS 5 % high fails the 300 ps earlier-range row. After lock the skew follows IBIAS (datasheet, section After lock) |
| CLK_IN | the 50 MHz reference, 50 % duty |
| Tile net | from CLK_TILE to the tile's sinks, with its far end wired back to CLK_FB |
| Controller | CLK from CLK_CTRL, LATE and EARLY from the macro, codes, BPD_EN and CLK_EN back to it |
| Host | TRACK, TRACK_INTERVAL, OVERRIDE and CODE_IN to the controller (low when unused), and its LOCKED, flags and TRACK_LIMIT |

Hold RST_N low while the supplies and IBIAS come up, and release it once they
have settled. The benches release it 200 ns after a 50 ns ramp, and at
ss_cold the delay lines switch on every cycle only from about 155 ns after
the ramp. During reset
the detector is enabled, CLK_CTRL runs and the codes load 16 at the first
CLK_CTRL rising edge. After release the search takes at most 38 reference
cycles. It ends with LOCKED high and CLK_CTRL stopped, or with RANGE_FLAG or
WATCHDOG_FLAG high when the tile's skew is out of range. A new calibration
starts with another reset, which can come at any time (the reset_after_lock
bench holds RST_N low for two reference cycles). After lock the codes are
held, so the chip must keep the tile supply within 20 mV, IBIAS within 5 % and
the temperature within 40 C of their values at calibration, or calibrate
again (datasheet, section After lock).

The controller samples LATE and EARLY at the rising edge of CLK_CTRL, which
is the inverted reference, and changes the codes right after it, while the
delay lines carry only a falling edge. The codes and BPD_EN must therefore
settle at the macro within 2 ns of that edge (flow/constraint.sdc), so the
controller is placed next to the macro and its outputs are wired short.

## Getting started

Two commands set everything up on a fresh machine and run the work:

    make calibrate    # builds the controller and the layouts, runs the calibrate bench at typical (about 4 CPU minutes)
    make test         # the project's own tests (measurement code and controller sequences)

`make CORNER=ss_cold calibrate` picks another corner, and `make range`,
`make fine`, `make bpd` and `make paths` run the other benches. `make model`
builds the model's tables at one corner, compares the model's lock with the
transistors' and runs the planted-skew sweep and tracking on the model,
`make track` locks the channel on transistors with TRACK high and follows a
50 mV tile supply droop (CI runs it at tt), `make
logic` runs the controller's bench around the model and the reset test, and
`make flow` runs the controller through the OpenROAD flow. The mismatch runs
are `make calibrate_mismatch` (eight samples) and `make paths_mismatch` (100
samples of the two paths at mid-code). `make reset_after_lock` runs a reset
after lock on transistors, `make hold` the skew after lock under a tile
supply droop and an IBIAS step, and `make carry_mismatch` the range bench at
ff_hot over eight mismatch samples, all outside CI. `make layout` draws the two
blocks into build/layout, and `make layout_png` renders their pictures in
doc/. `make plots` draws the datasheet's curves in doc/ from runs of its own
in build/plots (about an hour on two cores, most of it the 100 samples of
the paths bench), and `make plot_coarse`, `plot_fine`, `plot_calibration` or
`plot_mismatch` redraws one of them. `make signoff` runs the whole sign-off
of the channel, and CI runs `signoff run` on every configuration in signoff/.

The tools below must be on the machine. They come with the chip image and are
not installed by the project.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner, checks the drawn blocks (DRC, LVS, extraction) and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the controller library for d_cosim |
| Icarus Verilog | the controller's tests, the model and the logic bench |
| OpenROAD with its flow scripts in $FLOW_HOME | the controller's place and route (`make flow` and the flow bench) |
| Yosys with read_slang | the synthesis check of the controller |
| Magic and Netgen | drawing the layouts, and the sign-off's extraction and LVS |
| KLayout's Python module ($PYTHON_EXE) | the layout pictures (`make layout_png` only) |
| gnuplot (Debian's gnuplot-nox, installed by `make plots` when missing) | the datasheet's curves (`make plots` only) |
| tclsh | the post-processing of the benches and the test runner |
| SKY130 PDK under $PDK_ROOT | device models, device generators and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level deskew.spice |
| layout/ | the Magic scripts of the drawn blocks and the picture renderer |
| rtl/ | the controller, its counter and the d_cosim wrapper |
| model/ | the real-number model, its bench top and the scripts that make its tables |
| flow/ | the OpenROAD flow script of the controller, its config and SDC |
| benches/ | the ngspice decks, the tile net model and the post scripts |
| signoff/ | the configurations (channel, bpd, fine_line), the locked limits and corners, and the pending list |
| corners/ | the crossed corners, run outside CI |
| tests/ | measurement tests, controller tests, planted faults and test inputs |
| doc/ | the datasheet and its curves (generated by doc/plots/), design notes, crossed corners, the design review, the failure log and the layout pictures |
