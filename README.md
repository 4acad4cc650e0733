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
                           +-> coarse_dac/coarse_line -> fine_line -> replica_driver (1/16 load) -> REF --------------+          |
                           |      (codes tied to 16)       (16)                                                                   |
                           +-> CLK_CTRL (inverted, gated by BPD_EN) ----------------------------------------> controller clock  |
                                              COARSE[4:0], FINE[4:0], BPD_EN <-----------------------------------------------------+

Every analog block is a hand-written SPICE subcircuit on the PDK's 1.8 V
devices (spice/). The controller is synthesisable SystemVerilog for
sky130_fd_sc_hd (rtl/), and runs inside ngspice through d_cosim and Verilator
in the benches. The design notes in doc/ explain how it works.

## Results

The table is taken from one run of `.ci/run` on a clean clone (`signoff run
signoff/deskew.toml`, kind models). Every figure comes from the schematic view
with estimated wire loads; no block is drawn or extracted yet. Rows of the
specification that need the extracted core (residual and fine step) are met
on the schematic only, so they stay open until bpd and fine_line are drawn.

| Row | Bench, figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | calibrate, locked | 1 | 1 | | | met |
| function | calibrate, locked | 1 | 1 | 1 | 1 | met |
| residual_tt | calibrate, residual_ps | 15 ps max | 5.7 | | | met on the schematic, open for extraction |
| residual | calibrate, residual_ps | 30 ps max | 5.7 | 28.3 | 1.9 | met on the schematic, open for extraction |
| residual_mismatch | calibrate, residual_ps, 8 samples at tt | 30 ps max | 3.0 to 227.6 | | | not met: samples 5 and 6 end beyond the range |
| lock_cycles | calibrate, lock_cycles | 100 max | 16 | 15 | 13 | met |
| supply_current | calibrate, idd_locked_ua | 100 uA max | 57.4 | | | met |
| range_earlier | range, earlier_ps | 300 ps min | 427.6 | 391.4 | 565.1 | met |
| range_later | range, later_ps | 300 ps min | 517.3 | 460.9 | 685.4 | met |
| fine_overlap | range, fine_to_coarse | 1 min | 3.56 | 4.25 | 2.46 | met |
| fine_step | fine, max_step_ps | 5 ps max | 4.38 | 4.31 | 4.07 | met on the schematic, open for extraction |
| fine_monotonic | fine, min_step_ps | 0 ps min | 3.78 | 3.98 | 3.58 | met |
| fine_half_to_coarse | range, fine_half_to_coarse | 1 min | 1.69 | 2.03 | 1.16 | met (project row) |
| nominal_skew | range, nominal_skew_ps | 30 ps max magnitude | -4.5 | 5.2 | -0.2 | met (project row) |
| function_early | calibrate_early, locked | 1 | | | 1 | met (project row) |
| bpd_offset | bpd, offset_ps | 15 ps max magnitude | -8.4 | -28.1 | -2.8 | stretch, missed at ss_cold |
| residual_rms | calibrate, residual_sq_ps2, mean of 8 samples | 64 ps2 max | 6745 | | | stretch, missed |
| model_delay, drift | model | 10 ps, 40 ps | | | | open: no model yet |
| logic_bench, logic_reset | logic | 0 | | | | open: no logic bench yet |
| flow_setup, flow_hold, flow_violations | flow | 0 | | | | open: no flow script yet |

The planted fault (the fine line's bit 3 and bit 4 code lines crossed) is
caught by fine_monotonic at every corner. The signoff verdict of that run is
SIGNOFF OPEN: every failing item is on the pending list, so nothing is
signed off yet.

Other figures of the same run: the uncalibrated skew of the planted tile is
70 ps at tt, 139 ps at ss_cold and 49 ps at ff_hot (calibrate, uncal_ps), the
largest coarse step is 35.2, 30.4 and 47.8 ps (range), and the detector
resolves in 509, 1134 and 379 ps at its smallest tested time difference (bpd,
resolve_ps). The early tile at ff_hot starts 45 ps early and locks at coarse
18, fine 8 in 16 cycles.

The whole of `.ci/run` took 1345 s of wall time on 8 cores (113 CPU minutes
in all). The longest bench is a calibrate run that does not lock and so runs
all 104 cycles (tt mismatch sample 5, 1029 s from the run folder's file
times). A calibrate run that locks takes 226 to 366 s. These times vary with
the machine's load from run to run; the figures do not.

## Getting started

Two commands set everything up on a fresh machine and run the work:

    make calibrate    # builds the controller library, runs the calibrate bench at typical
    make test         # the project's own tests (measurement code and controller sequences)

`make CORNER=ss_cold calibrate` picks another corner, and `make range`,
`make fine` and `make bpd` run the other benches. `make signoff` runs the
whole sign-off, which is what CI does.

The tools below must be on the machine. They come with the chip image and are
not installed by the project.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the controller library for d_cosim |
| Icarus Verilog | the controller's tests |
| Yosys with read_slang | the synthesis check of the controller |
| tclsh | the post-processing of the benches and the test runner |
| SKY130 PDK under $PDK_ROOT | device models and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level deskew.spice |
| rtl/ | the controller, its counter and the d_cosim wrapper |
| benches/ | the ngspice decks, the tile net model and the post scripts |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| tests/ | measurement tests, controller tests, planted faults and test inputs |
| doc/ | design notes, the design review and the failure log |
