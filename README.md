# Veelock deskew channel

Veelock is a hard clock-deskew IP for SKY130. One channel takes the 50 MHz
reference, delays it through a coarse and a fine delay line and drives a
compute tile's clock net. At power-up a bang-bang loop compares the far end of
the tile net with a replica of the same path, held at mid-code, and steps the
codes until the two rising edges line up. After lock the detector is powered
down and the codes are held, so the channel draws only its bias and switching
current.

    CLK_IN -> clock_input -+-> coarse_dac/coarse_line -> fine_line -> tile_driver -> CLK_TILE ~~tile net~~> CLK_FB -+
                           |                                                                                     bpd -> LATE/EARLY -> deskew_ctrl
                           +-> coarse_dac/coarse_line -> fine_line -> replica_driver (1/6 load) -> REF ---------------+          |
                           |      (codes tied to 16)       (16)                                                                   |
                           |   both coarse DACs share one PMOS reference (bias)                                                   |
                           +-> CLK_CTRL (inverted, gated by BPD_EN) ----------------------------------------> controller clock  |
                                              COARSE[4:0], FINE[4:0], BPD_EN <-----------------------------------------------------+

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
acab2f6 (`signoff run` on signoff/bpd.toml, signoff/deskew.toml and
signoff/fine_line.toml). In the channel's benches bpd and fine_line are the
extracted netlists of their drawn layouts, and every other block is its
schematic with estimated wire loads. That is the view named "extracted core"
below. Each drawn block's own configuration passes its DRC, LVS and
extraction (SIGNOFF PASS for bpd and fine_line). The channel's verdict is
SIGNOFF OPEN: the one row that fails, bpd_offset_mismatch, is in
signoff/pending with three recorded attempts. The model's rows compare the
model, with tables from block runs of the extracted core at the same corner,
against the transistors.

| Row | Bench, figure | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| function_tt | calibrate, locked | 1 | 1 | | | extracted core | met |
| function | calibrate, locked | 1 | 1 | 1 | 1 | extracted core | met |
| residual_tt | calibrate, residual_ps | 15 ps max | 6.7 | | | extracted core | met |
| residual | calibrate, residual_ps | 30 ps max | 6.7 | 13.4 | 7.2 | extracted core | met |
| residual_mismatch | calibrate, residual_ps, 8 samples at tt | 30 ps max | 2.0 to 19.6 | | | extracted core | met |
| lock_cycles | calibrate, lock_cycles | 100 max | 16 | 15 | 14 | extracted core | met |
| supply_current | calibrate, idd_locked_ua | 100 uA max | 78.8 | | | extracted core | met |
| range_earlier | range, earlier_ps | 300 ps min | 408.4 | 409.2 | 401.4 | extracted core | met |
| range_later | range, later_ps | 300 ps min | 499.0 | 507.0 | 481.4 | extracted core | met |
| fine_overlap | range, fine_to_coarse | 1 min | 3.62 | 3.69 | 3.30 | extracted core | met |
| fine_step | fine, max_step_ps | 5 ps max | 3.92 | 4.16 | 3.47 | extracted fine_line | met |
| fine_monotonic | fine, min_step_ps | 0 ps min | 3.64 | 3.80 | 3.26 | extracted fine_line | met |
| fine_half_to_coarse | range, fine_half_to_coarse | 1 min | 1.61 | 1.68 | 1.36 | extracted core | met (project row) |
| nominal_skew | range, nominal_skew_ps | -30 to 30 ps | 3.9 | 6.3 | 11.3 | extracted core | met (project row) |
| function_early | calibrate_early, locked | 1 | | | 1 | extracted core | met (project row) |
| bpd_offset | bpd, offset_ps | -15 to 15 ps | 3.9 | 10.7 | 4.3 | extracted bpd | met (project row) |
| bpd_offset_tt | bpd, offset_ps | -8 to 8 ps | 3.9 | | | extracted bpd | met (project row) |
| bpd_offset_mismatch | bpd, offset_ps, 3 sigma about the mean of 30 samples at tt | -15 to 15 ps | -12.1 to 19.0 | | | extracted bpd | not met, pending after three attempts |
| bpd_ref_shift | bpd, ref_shift_ps | -1 to 1 ps | -0.64 | -0.81 | -0.50 | extracted bpd | met (project row) |
| bpd_fb_shift | bpd, fb_shift_ps | -1 to 1 ps | -0.03 | -0.05 | -0.02 | extracted bpd | met (project row) |
| path_mismatch | paths, path_skew_ps, 3 sigma about the mean of 30 samples at tt | -200 to 200 ps | -127.9 to 157.1 | | | extracted core | met (project row) |
| residual_rms | calibrate, residual_sq_ps2, mean of 8 samples | 64 ps2 max | 86.1 | | | extracted core | stretch, missed |
| model_delay | model, delay_error_ps | 10 ps max | 1.40 | 2.75 | 2.51 | model against extracted core | met |
| drift | model, drift_ps | 40 ps max | 16.7 | 38.8 | 23.4 | model | stretch, met |
| sweep_failures | sweep, sweep_failures, -600 to +600 ps in 10 ps steps | 0 max | 0 | 0 | 0 | model | met (project row) |
| model_late_300 | sweep, late_300_locked | 1 | | 1 | | model | met (project row) |
| model_early_300 | sweep, early_300_locked | 1 | | 1 | | model | met (project row) |
| logic_bench | logic, failures, 8 cases | 0 max | 0 | | | RTL and model | met |
| logic_reset | logic, unknown_outputs | 0 max | 0 | | | RTL and mapped netlist | met |
| flow_setup | flow, setup_slack_ns | 0 ns min | 0.197 | | | routed logic, slow and fast Liberty with 5% derate | met |
| flow_hold | flow, hold_slack_ns | 0 ns min | 0.167 | | | routed logic, slow and fast Liberty with 5% derate | met |
| flow_violations | flow, route_violations | 0 max | 0 | | | routed logic | met |

The four planted faults are caught (signoff's faults group). The fine line's
bit 3 and bit 4 code lines crossed, in both its schematic and its drawing,
fail fine_monotonic at every corner. The coarse DAC's bit 3 and bit 4
steering switches crossed leave the model's tables about 220 ps of earlier
range at ss_cold, so the 300 ps late tile ends with the range flag
(model_late_300). The fine counter's up and down enables swapped fail the
logic bench. These three are in signoff/deskew.toml. One varactor unit of the
drawn fine line wired to the neighbouring bit's line fails LVS
(signoff/fine_line.toml).

Other figures of the same run: the uncalibrated skew of the planted tile is
78.0 ps at tt, 140.3 ps at ss_cold and 60.3 ps at ff_hot (calibrate,
uncal_ps), the supply after lock is 73.6 and 89.3 uA at ss_cold and ff_hot,
the largest coarse step is 33.8, 34.7 and 33.6 ps (range), the fine range is
118.3, 125.4 and 105.2 ps (fine), and the detector resolves in 1.11, 2.66 and
0.86 ns at its smallest tested time difference (bpd, resolve_ps). The early
tile at ff_hot starts 32.6 ps early and locks at coarse 18, fine 11 with a
residual of 1.8 ps. The model and the transistors each lock by their own
search at the same codes (12, 22 at tt, 10, 19 at ss_cold and 13, 21 at
ff_hot), and the transistors' locked CLK_IN to CLK_FB delay is 3995.7, 4748.9
and 3613.7 ps (model bench). On the model the locked skew moves by -9.2 and
+16.7 ps at 0 and 85 C at tt, -1.8 and +38.8 ps at ss_cold and -23.4 and
-0.2 ps at ff_hot. The tables give a planted skew from -498 to +401 ps at tt,
-501 to +406 ps at ss_cold and -494 to +385 ps at ff_hot on the nominal net
(sweep bench). The 100-sample run of the two paths (`make paths_mismatch`),
the reset after lock on transistors (`make reset_after_lock`) and the runs at
crossed corners are in doc/design.md and doc/corners.md.

The whole of `.ci/run` took 2872 s of wall time on 8 cores, against the
30 minutes that CI aims at (an open item in signoff/pending). The longest
bench is the model bench at ss_cold, 987 s of wall time and 31 CPU minutes in
its eight ngspice runs, five of them side by side, from its run folders' file
times. The calibrate run alone took 320 s at tt. These times vary with the
machine's load from run to run; the figures do not, and an earlier run of
commit 0321c9a gave the same figures in 3000 s.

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
| IBIAS | 2 uA sourced into the pin. Its absolute value is calibrated out, but after lock the skew follows it (the datasheet's sensitivity table gives how much, and so how steady IBIAS must be) |
| CLK_IN | the 50 MHz reference, 50 % duty |
| Tile net | from CLK_TILE to the tile's sinks, with its far end wired back to CLK_FB |
| Controller | CLK from CLK_CTRL, LATE and EARLY from the macro, codes and BPD_EN back to it |

Hold RST_N low while the supplies and IBIAS come up, and release it once they
have settled (the benches release it 200 ns after a 50 ns ramp, and at ss_cold the delay lines switch on every cycle only from about 155 ns after the ramp). During reset
the detector is enabled, CLK_CTRL runs and the codes load 16 at the first
CLK_CTRL rising edge. After release the search takes at most 38 reference
cycles. It ends with LOCKED high and CLK_CTRL stopped, or with RANGE_FLAG or
WATCHDOG_FLAG high when the tile's skew is out of range. A new calibration
starts with another reset, which can come at any time (the reset_after_lock
bench holds RST_N low for two reference cycles).

The controller samples LATE and EARLY at the rising edge of CLK_CTRL, which
is the inverted reference, and changes the codes right after it, while the
delay lines carry only a falling edge. The codes and BPD_EN must therefore
settle at the macro within 2 ns of that edge (flow/constraint.sdc), so the
controller is placed next to the macro and its outputs are wired short.

## Getting started

Two commands set everything up on a fresh machine and run the work:

    make calibrate    # builds the controller and the layouts, runs the calibrate bench at typical (about 5 CPU minutes)
    make test         # the project's own tests (measurement code and controller sequences)

`make CORNER=ss_cold calibrate` picks another corner, and `make range`,
`make fine`, `make bpd` and `make paths` run the other benches. `make model`
builds the model's tables at one corner, compares the model's lock with the
transistors' and runs the planted-skew sweep on the model, `make
logic` runs the controller's bench around the model and the reset test, and
`make flow` runs the controller through the OpenROAD flow. The mismatch runs
are `make calibrate_mismatch` (eight samples) and `make paths_mismatch` (100
samples of the two paths at mid-code). `make reset_after_lock` runs a reset
after lock on transistors and `make hold` the skew after lock under a tile
supply droop and an IBIAS step, both outside CI. `make layout` draws the two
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
