# Veelock deskew channel datasheet

Veelock is a hard clock-deskew channel for SKY130. It takes the chip's 50 MHz
reference, delays it through a coarse and a fine delay line and drives the
clock net of one compute tile. At power-up the channel calibrates itself. A
bang-bang detector compares the far end of the tile net (CLK_FB) with REF, the
output of a replica of the same path held at mid-code, and the controller steps
the codes until the two rising edges line up. The controller then powers the
detector down, holds the codes and raises LOCKED. From then on the channel
draws only its bias and switching current.

The channel is delivered as the analog macro `deskew` (spice/deskew.spice) and
the synthesizable controller `deskew_ctrl` (rtl/deskew_ctrl.sv) for
sky130_fd_sc_hd. The chip team places both, wires the tile net from CLK_TILE
back to CLK_FB, and supplies the bias current and the reset.

## Block diagram

    CLK_IN -> clock_input -+-> coarse line (COARSE) -> fine line (FINE) -> tile_driver -> CLK_TILE ~~ tile net ~~> CLK_FB -+
                           |                                                                                            |
                           +-> coarse line (16) ----> fine line (16) ----> replica_driver, 1/6 net -> REF ------------> bpd -> LATE, EARLY
                           |                                                                                            |
                           +-> CLK_CTRL, stopped with CLK_EN ----------------> deskew_ctrl <---------------------------+
                                                                                   |
                                                  COARSE[4:0], FINE[4:0], BPD_EN, CLK_EN, LOCKED, flags, TRACK_LIMIT

Both coarse lines are current-starved inverters whose current comes from a
5-bit DAC. Both DACs share one PMOS reference, so its mismatch moves the two
paths alike. The fine line is two inverters loaded by binary-weighted
varactors, starved from a fixed copy of IBIAS so that its step follows the
coarse step over corners. The tile driver is four tapered inverters on their
own supply (VDD_DRV). The replica driver copies the tile driver's first stage
at full size and the rest at 1/6, into a 1/6 copy of the nominal tile net
whose resistor is met1, so that REF follows the tile net's metal over
temperature and the passives corners.

A positive skew means that CLK_FB is late against REF. A larger code gives a
longer delay on both lines.

## Operation

1. Ramp the supplies with RST_N low. The detector is enabled during reset, so
   CLK_CTRL runs and the controller's reset synchronizer is clocked.
2. Release RST_N. The controller ignores two decisions, then steps COARSE once
   a reference cycle from 16 toward the detector's decision until the decision
   changes sign, and does the same with FINE.
3. The controller drops BPD_EN, which powers the detector down, and CLK_EN,
   which stops CLK_CTRL, and raises LOCKED. The codes are held until the next
   reset, unless TRACK is high (section Tracking and override).

The codes change in the half cycle after a falling reference edge, while the
lines carry no rising edge, so a code step never lands on a compared edge.
The worst-case search is 38 cycles. A fine search that ends at a code extreme
sets RANGE_FLAG instead of LOCKED, and a search still running after 96 cycles
stops with WATCHDOG_FLAG. A raised flag means that the channel did not lock,
most likely because the tile's skew is outside the correction range. To calibrate again, assert RST_N.

## Pins

Ports of the `deskew` subcircuit:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.8 V | core supply of the lines, the bias, the replica path and the detector |
| VSS | ground | | common ground |
| VDD_DRV | supply | 1.8 V | tile driver supply, up to 100 mV below VDD |
| VDD_FB | supply | 1.8 V | rail of CLK_FB, tied to VDD_DRV, since the detector judges CLK_FB at VDD_FB/2 |
| IBIAS | input | current | bias current, 2.0 uA sourced into the pin by the chip (section Operating conditions) |
| CLK_IN | input | VDD | 50 MHz reference clock |
| CLK_TILE | output | VDD_DRV | delayed clock into the near end of the tile net |
| CLK_FB | input | VDD_FB | far end of the tile net, back to the detector |
| COARSE4 to COARSE0 | input | VDD | coarse code of the tile path, from deskew_ctrl |
| FINE4 to FINE0 | input | VDD | fine code of the tile path, from deskew_ctrl |
| BPD_EN | input | VDD | enables the detector, from deskew_ctrl |
| CLK_EN | input | VDD | enables CLK_CTRL, from deskew_ctrl; changes take effect only while CLK_CTRL is low |
| LATE | output | VDD | high when CLK_FB came after REF |
| EARLY | output | VDD | high when CLK_FB came before REF |
| CLK_CTRL | output | VDD | inverted reference for deskew_ctrl, stopped while CLK_EN is low |

Ports of `deskew_ctrl`:

| Pin | Direction | Function |
|---|---|---|
| CLK | input | from CLK_CTRL |
| RST_N | input | asynchronous reset, active low; release starts a calibration |
| LATE, EARLY | input | from the detector |
| TRACK | input | asynchronous; high after lock enables background tracking |
| TRACK_INTERVAL[1:0] | input | asynchronous; tracking interval N of 16, 256, 4096 or 65536 reference cycles (00 to 11) |
| OVERRIDE | input | asynchronous; high loads the codes from CODE_IN, its fall starts a fresh search |
| CODE_IN[9:0] | input | codes loaded while OVERRIDE is high, coarse in bits 9 to 5 |
| COARSE[4:0], FINE[4:0] | output | delay codes, 16 during reset |
| BPD_EN | output | high during reset, the search and each tracking wake |
| CLK_EN | output | high while the controller needs CLK_CTRL, or while TRACK or OVERRIDE is high |
| LOCKED | output | the search has ended with a sign change of the decision and the codes are held |
| RANGE_FLAG | output | the fine search ended at a code extreme |
| WATCHDOG_FLAG | output | the search did not end within 96 cycles |
| TRACK_LIMIT | output | tracking would have moved FINE past 0 or 31; held until reset or a fresh search |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDD_DRV and VDD_FB below VDD | 0 | 0 | 100 | mV |
| Temperature | 0 | 27 | 85 | C |
| CLK_IN frequency | | 50 | | MHz |
| IBIAS, sourced by the chip (see below) | | 2.0 | | uA |
| Tile net resistance | | 200 | | ohm |
| Tile net capacitance | | 1.0 | 1.5 | pF |

The benches model the tile net as a pi section of kit met3 and MIM
capacitors, 200 ohm at nominal, half of the capacitance at each end. The
nominal net is 1.0 pF with VDD_DRV at VDD. When skew is planted for the
calibration runs, the net is 1.5 pF and VDD_DRV and VDD_FB are 100 mV below
VDD, which makes the tile late. Every corner is run with the 100 mV drop
(VDD_DRV at 1.70, 1.52 and 1.88 V).

IBIAS is 2.0 uA, the value at which every row was shown. It is not
calibrated out of the correction range: both delay lines are starved from
IBIAS, so a higher IBIAS shortens them and the correction range with them.
At ff, 1.62 V and 85 C an IBIAS 5 % high fails the 300 ps earlier-range row.

## Electrical characteristics

The figures below come from the last CI run (`signoff run` on a clean clone
of commit cfef6f2), as listed in the Results section of the project's
overview ("Veelock deskew channel"). The typical column is the tt corner
(1.8 V, 27 C). Min and max are taken over the corners tt, ss_cold (ss,
1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 85 C, low passives). In
every bench the detector and the fine line are the extracted netlists of
their drawn layouts and the other blocks are schematics with estimated wire
loads ("extracted core").

| Parameter | Conditions | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| Locks | 1.5 pF net, VDD_DRV 100 mV low, every corner | | yes | | | extracted core | calibrate |
| Locks, early tile | 0.5 pF net, VDD_DRV at VDD, ff_hot | | yes | | | extracted core | calibrate_early |
| Skew before calibration | 1.5 pF net, VDD_DRV 100 mV low, first REF edge after release | 47.6 | 79.0 | 150.8 | ps | extracted core | calibrate, uncal_ps |
| Residual skew after lock | as above | 0.16 | 0.16 | 5.02 | ps | extracted core | calibrate, residual_ps |
| Residual skew, 8 mismatch samples | as above, tt | 0.49 | | 8.92 | ps | extracted core | calibrate, 8 samples |
| Lock time | as above, from reset release | 15 | 18 | 18 | cycles | extracted core | calibrate, lock_cycles |
| Supply current after lock | VDD, VDD_FB and IBIAS, without the tile driver | 78.9 | 85.1 | 96.6 | uA | extracted core | calibrate, idd_locked_ua |
| Correction range, earlier | tile path at mid-code less its shortest delay | 355.2 | 359.4 | 359.4 | ps | extracted core | range, earlier_ps |
| Correction range, later | longest delay less mid-code | 414.3 | 428.2 | 432.8 | ps | extracted core | range, later_ps |
| Largest coarse step | fine 16 | 31.4 | 31.9 | 32.9 | ps | extracted core | range |
| Fine range | coarse 16 | 105.2 | 118.4 | 125.9 | ps | extracted fine_line | fine, range_ps |
| Fine step | adjacent codes, coarse 16 | 3.31 | | 4.24 | ps | extracted fine_line | fine, min_step_ps and max_step_ps |
| Fine range over largest coarse step | | 3.36 | 3.83 | 4.07 | | extracted core | range, fine_to_coarse |
| Path skew at mid-code | 1.0 pF net, VDD_DRV at VDD | -1.4 | 4.9 | 16.6 | ps | extracted core | range, nominal_skew_ps |
| Path mismatch at mid-code, 3 sigma about the mean | 1.0 pF net, tt, 30 samples | -136.6 | | 172.0 | ps | extracted core | paths, path_skew_ps |
| Detector offset | planted CLK_FB edge | -0.20 | -0.20 | 5.27 | ps | extracted bpd | bpd, offset_ps |
| Detector offset, 3 sigma about the mean | tt, 30 samples | -21.1 | | 21.0 | ps | extracted bpd | bpd, offset_ps |
| REF shift when BPD_EN falls | | -0.27 | -0.27 | -0.26 | ps | extracted bpd | bpd, ref_shift_ps |
| REF shift when BPD_EN rises | | -0.23 | 0.26 | 0.26 | ps | extracted bpd | bpd, ref_shift_rise_ps |
| Skew drift from 0 to 85 C at the locked codes | planted tile; the model's figure, the transistors drift more at ss_cold | 10.0 | 10.0 | 15.8 | ps | model | model, drift_ps |

The lock time in ns is the cycle count times 20 ns, so about 360 ns at tt.
A coarse step of the search can freeze up to a third of a code late while
the VSN line settles, and the fine search covers it. Note that the detector
offset over mismatch (-21.1 ps at mean less 3 sigma) is outside the 15 ps the
specification asks for, and the item is still open. The residual over the
eight mismatch samples still meets its 30 ps row. The mismatch rows are
from tt. At ss_cold the residual over mismatch spreads wider, and there the
8 ps rms stretch goal fails.

Supply current after lock at each corner:

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD, VDD_FB and IBIAS after lock (uA) | 85.1 | 78.9 | 96.6 |

The tile driver's current is not included, since it is set by the tile net.
While it is enabled, which is only during reset and the search, the detector
draws 1.4 to 2.5 mA from VDD and 0.17 mA from VDD_FB (Design of the deskew
channel, section Detector).

The channel was verified with the tile net at 200 ohm nominal and 0.5 pF
(calibrate_early, ff_hot only, VDD_DRV at VDD), 1.0 pF (range, fine, paths,
every corner) and 1.5 pF (calibrate, every corner, VDD_DRV and VDD_FB 100 mV
low). Other loads have not been simulated.

## After lock

After lock the codes are held and the detector is off, so the skew follows
what the loop no longer sees. The hold bench locks the planted late tile,
droops VDD_DRV and VDD_FB by 50 mV and then steps IBIAS by 10 %. The model
bench gives the drift from 0 to 85 C at the locked codes. A positive figure
means the tile clock moves late.

| Parameter | tt | ss_cold | ff_hot | Unit | View | Run |
|---|---|---|---|---|---|---|
| Residual at lock | 0.16 | 5.04 | 1.53 | ps | extracted core | hold |
| Skew change per mV of tile supply droop | 0.184 | 0.574 | 0.066 | ps/mV | extracted core | hold, droop_ps_per_mv |
| Skew change per percent of IBIAS | 0.61 | 1.17 | 0.34 | ps/% | extracted core | hold, bias_ps_per_percent |
| Skew at 85 C less skew at 0 C, the model's figure; the transistors drift more at ss_cold | 10.0 | 15.8 | 10.5 | ps | model | model, drift_ps |
| Lost, extra or runt CLK_FB edges in 34 cycles | 0 | 0 | 0 | | extracted core | hold |

The hold figures come from `make hold` at each corner on the design of commit
242cf2e and the drift from the CI run above. IBIAS moves both paths through
the shared DACs and the fine lines' bias, and only their difference at the
locked codes shows, so the figure depends on those codes.

For the residual to stay within its row (15 ps at tt, 30 ps elsewhere), the
chip must hold the tile supply, IBIAS and temperature near their values at
calibration. The slow corner sets the limits. There the row leaves 25 ps,
and a 44 mV droop or a 21 % change of IBIAS alone uses it up. We therefore
ask for:

| Condition after lock, against its value at calibration | Limit | Skew at ss_cold | Skew at tt |
|---|---|---|---|
| Tile supply (VDD_DRV and VDD_FB) | within 20 mV | 11.5 ps | 3.7 ps |
| IBIAS | within 5 % | 5.8 ps | 3.1 ps |
| Temperature | within 40 C | 7.5 ps | 4.7 ps |
| Sum with the residual at lock | | 29.8 ps | 11.6 ps |

The temperature line takes the model's 0 to 85 C drift as linear in
temperature, and holds for a calibration near 0 C. On transistors the slow
corner drifts more than the model, and more steeply toward 85 C, so a 40 C
rise from a warm calibration moves the skew by more than the line gives.
Where the chip cannot keep these, it must either track (section Tracking and
override) or recalibrate with RST_N, which puts the uncalibrated skew on the
tile for the search (up to 151 ps at ss_cold, about 18 cycles).

## Tracking and override

With both mode pins low the channel works as above and the codes stay as
the search left them. Two modes change that after reset release.

| TRACK | OVERRIDE | Mode |
|---|---|---|
| 0 | 0 | calibrate at reset, then hold the codes |
| 1 | 0 | calibrate at reset, then track: the detector wakes every N cycles and the fine code follows the skew |
| x | 1 | override: the codes come from CODE_IN, the detector is off and LOCKED is low |

TRACK, TRACK_INTERVAL and OVERRIDE are asynchronous and pass two-flop
synchronisers. A rise of TRACK or OVERRIDE while CLK_CTRL is stopped restarts
it through CLK_EN, and the controller sees the pin within three cycles.
While the controller tracks, it reads the pins once every 256 cycles, so a
change is seen within 258 cycles. RST_N overrides both modes.

### Tracking

Tracking starts at the first wake after LOCKED with TRACK high. The coarse
code never moves. A wake is timed in CLK_CTRL rising edges, which fall in the
half cycle when the lines carry no rising edge:

| Edge | BPD_EN | Decision | Fine code |
|---|---|---|---|
| 0 | rises | | |
| 1, 2 | high | dropped while the detector settles | |
| 3, 4, 5 | high | taken: EARLY adds 1 to the accumulator, LATE subtracts 1 | steps when the accumulator reaches +4 or -4 |
| 6 | falls | taken, as above | as above |

The accumulator keeps its count between wakes and clears when the code
steps, so a wake moves the fine code by one step at most, up for an early
tile and down for a late one. Tracking therefore follows a drift of one fine
step (3.4 to 4.1 ps over the corners) per N reference cycles:

| TRACK_INTERVAL | N | Interval | Slew followed, at about 3.7 ps a step |
|---|---|---|---|
| 00 | 16 | 0.32 us | 11.6 ps/us |
| 01 | 256 | 5.12 us | 0.72 ps/us |
| 10 | 4096 | 81.9 us | 45 ps/ms |
| 11 | 65536 | 1.31 ms | 2.8 ps/ms |

Once the drift has been followed every wake sees the same side, so the code
dithers between the two codes on either side of the detector's decision
point, one step a wake, and the skew stays within the lock's own residual.

| Residual while tracking | tt | ss_cold | ff_hot | Unit | View | Run |
|---|---|---|---|---|---|---|
| after a 50 mV tile supply droop, N = 16 | 5.30 | 13.19 | 2.07 | ps | extracted core | track |
| after a further 100 mV tile supply ramp | 2.51 | 8.31 | 1.91 | ps | model | model, track_supply_skew_ps |
| after a 0 to 85 C ramp, locked at 0 C | 1.90 | 7.97 | 1.63 | ps | model | model, track_temperature_skew_ps |
| CLK_FB edges lost, extra or runt in the droop run | 0 | 0 | 0 | | extracted core | track |

Note that the detector judges CLK_FB at half of VDD_FB, and its decision
point moves later when VDD_FB droops (by a few ps at tt and about 8 ps at
ss_cold for 50 mV), which the dither in the droop run shows. The model keeps
one decision point, so its supply figures read low by about that much.

A fine code that tracking would move past 0 or 31 stays where it is and
raises TRACK_LIMIT, which holds until reset or a fresh search. From then on
the skew drifts as it would without tracking. The host must recalibrate with
RST_N, and the tile then sees the skew at mid-code for the search (up to
151 ps at ss_cold on the planted tile, for about 18 cycles). At ss_cold a
further 100 mV of tile supply droop walks the fine code to within 2 codes of
its end (model bench), so the supply limits of the section After lock still
apply at that corner in part.

### Supply while tracking

Each wake keeps the detector on for six cycles. The analog figures come
from the track bench: the current between wakes with CLK_CTRL running, and
the extra charge of one wake, spread over N cycles. The controller's figure
is its routed netlist's power at N = 4096 at the typical Liberty (flow
bench), and does not include the CLK net that the macro's clock input drives
(14.5 fF, 1.31 uA at 50 MHz).

| N | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 16 | 905.6 | 609.5 | 1246.2 | uA |
| 256 | 136.8 | 112.3 | 168.9 | uA |
| 4096 | 88.77 | 81.22 | 101.59 | uA |
| 65536 | 85.77 | 79.28 | 97.38 | uA |
| controller, N = 4096 | 5.006 | | | uA |
| channel and controller, N = 4096 | 93.78 | | | uA |

The channel's figures are VDD, VDD_FB and IBIAS without the tile driver, as
for the supply after lock. The specification holds the supply at tt. At
ff_hot the supply after lock is already 96.6 uA, so tracking at N = 4096
passes 100 uA there.

### Override

While OVERRIDE is high the controller loads CODE_IN[9:5] into COARSE and
CODE_IN[4:0] into FINE at a CLK_CTRL rising edge, once two samples of CODE_IN
agree, and keeps following CODE_IN. BPD_EN and LOCKED are low. When OVERRIDE
falls, the controller starts a fresh search from mid-code, as after reset
release, and clears the flags.

Override serves bring-up and the measurement of delay per code on silicon.
With the tile clock observed against CLK_IN (or two tiles against each
other), step CODE_IN through the codes, wait a few cycles after each change
for the VSN line to settle (the coarse line settles with a time constant near
7 ns), and read the delay. The range and fine benches do the same on
transistors.

## Controller

deskew_ctrl goes through the stock OpenROAD flow for sky130_fd_sc_hd with
flow/run.tcl, timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
100 C) Liberty corners with a 5% derate. CLK_CTRL has a 20 ns period. LATE
and EARLY arrive up to 12 ns after its rising edge, and the codes and BPD_EN
must settle within 2 ns of it, because the DAC line needs the rest of the
half cycle before the next compared edge.

| Parameter | Figure | Run |
|---|---|---|
| Worst setup slack, routed | 0.152 ns | flow bench |
| Worst hold slack, routed | 0.120 ns | flow bench |
| Routing violations | 0 | flow bench |
| Cells, of which flops and gating cells | 429, 84 and 2 | flow bench |
| Current while tracking at N = 4096, typical Liberty | 5.006 uA (5 uA budgeted) | flow bench, controller_track_ua |
| CLK net's own current at N = 4096, drawn from the clock input | 0.83 uA | flow bench, clock_net_track_ua |
| Unknown outputs after reset, RTL and mapped netlist | 0 | logic bench |
| Cases of the logic bench around the model | 21, none failed | logic bench |

The setup slack is taken on the codes' 2 ns output budget at the slow corner,
so the codes, BPD_EN and CLK_EN should be wired short to the macro. The
controller runs a 16-stage ripple prescaler on CLK and everything else behind
two of the kit's clock-gating cells, so it draws little between wakes. Its
current while tracking is 0.006 uA over the 5 uA budgeted, which is within
the spread that placement alone gives the routed design, and the item is
still open. The flow script declares each prescaler stage as a generated
clock, so the paths from the prescaler into the gated logic are timed.

## Curves

The curves are drawn by `make plots` from runs of their own (`signoff sim` on
the design of commit 242cf2e, nominal sample unless stated) and are committed
with their generator in doc/plots/. Their figures agree with the CI run's
wherever both have one.

![Tile path delay against coarse code](coarse_delay.png)

The delay of the tile path from CLK_IN to CLK_FB grows with the coarse code,
a little faster at the long end because the starving current falls there. At
fine 16 on the nominal net it runs from 3496 to 4159 ps at tt, 4270 to 4930 ps
at ss_cold and 3126 to 3782 ps at ff_hot, about 660 ps at every corner, and
the largest step is 31.4 to 32.9 ps (range bench, schematic coarse path,
extracted fine_line and bpd).

![Fine line delay against fine code](fine_delay.png)

The fine bench drives the fine line alone from the coarse line at 16 and loads
it with the tile driver, so the curve is the fine line's own delay. It rises
by 118.4 ps over the 31 steps at tt, 125.9 ps at ss_cold and 105.2 ps at
ff_hot, with steps between 3.31 and 4.24 ps (fine bench, extracted
fine_line).

![Skew on each reference cycle of a calibration](calibration_skew.png)

This is a calibration at tt with the planted late tile. The skew is 79.0 ps
at mid-code around release. After the reset synchronizer and the two ignored
decisions, the coarse search steps down from 16 to 11. The last coarse step
is still settling when the decision changes sign, so the skew goes on to
-26.7 ps, and the fine search steps up from 16 to 23 to take it back. The
channel locks 18 cycles after release and holds within 0.3 ps (calibrate
bench, tt, schematic coarse path, extracted fine_line and bpd).

![Path mismatch over 100 samples](path_mismatch.png)

The paths bench holds both paths at mid-code on the nominal net and prints
the skew of CLK_FB against REF before any calibration. Over 100 fixed-seed
samples it has a mean of 6.1 ps and a sigma of 46.4 ps, and the samples run
from -102.7 to +150.0 ps. Three sigma about the mean is -133.1 to +145.3 ps,
which the loop must correct on top of the tile's own skew (paths bench, tt,
100 samples, schematic coarse path, extracted fine_line and bpd). The CI row
uses 30 samples and reads -136.6 to 172.0 ps.

## Drawn blocks

The detector and the fine line are drawn from the PDK's device generators.
The other blocks exist as schematics only, so the channel's total area is not
known yet.

| Block | Area | Instances |
|---|---|---|
| bpd | 4984 um2 | 1 |
| fine_line | 3286 um2 | 2 (tile and replica path) |

![Detector layout](layout_bpd.png)

![Fine line layout](layout_fine_line.png)

## Model

model/deskew_model.sv is a timed real-number model of the `deskew` macro for
chip simulations in SystemVerilog. It has the macro's ports, with VDD, VSS,
VDD_DRV, VDD_FB and IBIAS as `real` inputs (volts and amperes) and the codes
as 5-bit buses, and it runs with the RTL of `deskew_ctrl` as it is. A rising
CLK_IN reaches CLK_TILE after the input buffer, the coarse line at COARSE, the
fine line at FINE and the driver into the tile net, and REF after the replica
path. While BPD_EN is high the detector raises LATE or EARLY from the time
between REF and CLK_FB, with the offset and resolution time of the bpd bench,
and while CLK_EN is high CLK_CTRL runs. The model needs model/deskew_tables.svh on the include path.

| Parameter or call | Use |
|---|---|
| TABLES | path of one corner's table file, read at time zero |
| TILE_NET_PF | the tile net's capacitance, which sets the driver's delay |
| load_tables(path) | reads another corner's tables during the run |
| set_load(pf) | changes the tile net's capacitance during the run |
| load_temperature_tables(cold, hot) | reads one corner's tables at 0 and 85 C |
| set_temperature(celsius) | puts every delay at its linear mix between those two, during the run |

The chip's own net model goes between CLK_TILE and CLK_FB. Where the chip has
none, deskew_tile_net_model adds the delay of the 200 ohm bench net of the
same capacitance. VDD_DRV below VDD lengthens the driver's delay as the tables
give it for 0, 100, 150 and 200 mV. Loads from 0.5 to 2.0 pF are tabled, and outside
them the model holds the nearest row and prints a line once. Below 90% of
the tables' VDD, or with less than 1 uA into IBIAS, every output goes unknown.

    deskew_model #(.TABLES("tables_tt.txt"), .TILE_NET_PF(1.2)) channel (
      .VDD(vdd), .VSS(0.0), .VDD_DRV(vdd_drv), .VDD_FB(vdd_drv), .IBIAS(2e-6),
      .CLK_IN(reference), .CLK_TILE(tile_clock), .CLK_FB(tile_clock_far),
      .COARSE(coarse), .FINE(fine), .BPD_EN(bpd_en), .CLK_EN(clk_en),
      .LATE(late), .EARLY(early), .CLK_CTRL(clk_ctrl));

The tables are written for each corner by the model bench from block runs
through the sign-off's models of that corner, with the extracted detector and
fine line. `make model CORNER=ss_cold` leaves them in
build/signoff/deskew.sim.model/spec/model/ss_cold/tables.txt. The model does
not carry the settling of the coarse DAC's line after a code step, and the
tile clock's falling edge takes the rising edge's delay, so the duty cycle is
not modelled.

| Parameter | Conditions | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| Locked CLK_IN to CLK_FB delay, model less transistors | planted tile, each side by its own search | 1.30 | 3.04 | 3.04 | ps | model against extracted core | model, delay_error_ps |
| Skew drift after lock, 0 to 85 C | codes held at lock | 10.0 | 10.0 | 15.8 | ps | model | model, drift_ps |
| Largest skew while tracking, after a further 100 mV tile supply ramp | N = 256, planted tile | 1.91 | 2.51 | 8.31 | ps | model | model, track_supply_skew_ps |
| Largest skew while tracking, after a 0 to 85 C ramp | N = 256, locked at 0 C | 1.63 | 1.90 | 7.97 | ps | model | model, track_temperature_skew_ps |

The figures come from the same CI run. The model and the
transistors lock at the same codes at ss_cold and ff_hot. At tt the model
locks at 12, 18 and the transistors at 11, 23, which give the same delay
within 3.0 ps, because one coarse step there is worth about six fine steps.
The drift is the held skew at 85 C less the held skew at 0 C, with the codes
that the model locks at for the corner, both from the one model run whose
tables are moved to those temperatures (held skew -1.3 and +8.8 ps at tt,
+5.0 and +20.8 ps at ss_cold, -8.9 and +1.6 ps at ff_hot). The section
"After lock" turns it into a temperature limit.
