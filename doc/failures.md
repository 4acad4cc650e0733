# Design failures

Each entry is a failure met while designing the channel, with its cause and
the fix that went in. Figures name the bench and corner that showed them.

## Coarse DAC units ran at 4.5 times their current
Cause: narrow-width effect. PMOS unit sources of W = 0.45 um mirrored a
W = 5 um diode at about 4.5 times the intended ratio, so the DAC drew
13.9 uA and the coarse step reached 80 ps (coarse sweep, tt).
Fix: every mirror is built from unit fingers of one width (W = 1, L = 4), and
the offset current uses W = 1, L = 2 fingers of two units each.

## Fine step of 22 ps
Cause: the limiters of the fine line sat on a 0.73 V bias line and carried
about 20 uA, far from the intended starving current (fine sweep, tt).
Fix: a local bias diode (W = 0.42, L = 4) fed with 2 uA sets the limiters'
gate near 0.98 V.

## Coarse line barely starved
Cause: three foot fingers made a large foot-drain node. At turn-on its charge
was shared with the starved node, which jumped close to the trip point, so a
coarse code moved the delay by only 1.2 ps (coarse sweep, tt).
Fix: one foot finger and one head finger per stage.

## VSN kicked by the foot's source
Cause: with the starving device next to the output, its source swing coupled
44 mV into VSN through Cgs, and delays came out slow and non-monotonic.
Fix: the switching device sits at the output and the starving device at the
rail, so the starving gate never sees a swinging source.

## Fine MSB under-weighted
Cause: width-scaled varactors, and later a minimum-size bit inverter whose
line bounced with the varactors' channel charge. The 15 to 16 step was 0.9 ps
at tt and -0.9 ps at ff_hot (fine sweep).
Fix: unit varactors for every bit, and bit inverters scaled with the bit's
weight.

## Tile far-end rise of 815 ps
Cause: a two-stage tile driver could not charge the 1 pF net in time (replica
deck, tt).
Fix: a four-stage taper (NMOS 1, 6.72, 18 and 48 um, PMOS twice as wide),
with stage 2 sized so that its 1/16 copy in the replica is a minimum device.

## Detector input threshold off mid-swing
Cause: at L = 0.3 um the first inverters' PMOS was too weak, and their
thresholds sat 130 to 140 mV below mid-swing.
Fix: L = 0.15 um.

## Detector offset of -24 ps at tt
Cause: the slow planted CLK_FB edge and the first inverter's own load made
the tile-side stage 18 ps slower than the REF side (bpd bench, tt).
Fix: a wider first inverter and minimum-size devices in the NOR behind it,
giving -7.1 ps at tt. The slow corner is the next entry.

## Tile path dead at the top level
Cause: the top level named the clock input's tile-side output clk_tile, and
SPICE names are not case-sensitive, so that net was the CLK_TILE port. The
clock input's buffer drove the tile net, and the tile path never switched
(range bench, tt: no CLK_FB edge).
Fix: the internal nets are path_in_tile and path_in_replica.

## Coarse DAC settled for a microsecond after power-up
Cause: the PMOS gate line of the DAC units carried about 3 pF of gate
capacitance and was pulled down by only 0.4 uA. While VDD ramped, the gate
line rode up with it, and afterwards VSN drifted for over 500 ns, so the coarse
line stopped switching for a few hundred nanoseconds (calibrate bench, tt,
supply ramp).
Fix: the reference runs at the full 2 uA into a 45-finger diode, and every
source on the gate line is a W = 0.42, L = 0.5 finger, so the line settles to
0.5 ps of delay within 120 ns of the end of the ramp (coarse path alone, tt).
The offset is built from single fingers too, because double-width fingers
gave much less than two units.

## Detector offset of -31.8 ps at ss_cold
Cause: at 1.52 V and 0 C a standard-Vt tile-side first inverter barely
overdrives its threshold, so its delay on the slow planted CLK_FB edge grew
far more than the REF side's (bpd bench, ss_cold).
Fix in the first cut: low-Vt first inverters on both sides (NMOS 2/0.15, PMOS 5.5/0.35), whose
thresholds stay within 45 mV of their own mid-swing at every corner. The
offset was -23.4 ps at ss_cold with this fix. Once the replica's far-end
capacitor was trimmed for the detector's measured input (15.6 fF instead of
the 10 fF first assumed) it became -28.1 ps (bpd bench, ss_cold), still over
the 15 ps of the detector's own stretch row, and the residual at ss_cold is
28.3 ps against its 30 ps limit (calibrate bench, ss_cold).
The comparator front end below replaced this stage.

## Fine half range short of the coarse step at ff_hot
Cause: the coarse step at ff_hot came out at 45 ps, 1.35 times the typical
one, against about 1.2 times in the budget, while the starved fine step stayed
near 3.1 ps. Fifteen fine steps covered only 0.96 of the largest coarse step
(range bench, ff_hot).
Fix: the fine limiters were narrowed from 4 to 3.3 um and the unit varactors
widened from 0.42 to 0.5 um, so the fine step is 3.6 to 4.4 ps over the
corners and fine_half_to_coarse is 1.16 at ff_hot (fine and range benches). The cause of the larger coarse spread at ff_hot is not found yet.

## Two mismatch samples beyond the correction range
Cause: the two paths' delays rested on small starving mirrors. The DAC's
reference diode and units were W = 0.42, L = 0.5 PMOS in weak inversion, each
DAC had its own reference, and the coarse line's feet and the VSN diode were
single W = 1, L = 1 devices. The uncalibrated skew of the eight samples at tt
spread from -668 to +370 ps, and samples 5 and 6 ended at codes 31/31 with the
range flag set (calibrate bench, tt, mismatch run, schematic). The paths bench
gave about 190 ps at one sigma (tt, 12 samples, schematic).
Fix: one PMOS reference for both DACs, longer units, feet in strong inversion
with steered drains, longer restoring inverters and two starved stages. The
entries below are the steps on the way.

## Shared reference alone left the feet to dominate
Cause: with the reference shared and the units at L = 2 the paths bench still
spread by about 330 ps at one sigma (tt, 12 samples, schematic). A coarse path
alone, with two lines on one DAC, showed that the feet and the restoring
inverters behind the starved nodes gave most of it. This PDK scales the
threshold mismatch of a minimum NMOS by about four, so the restoring inverter's
trip point moved by tens of mV on a node that falls at 0.6 mV/ps.
Fix: feet and VSN diode in strong inversion, restoring inverters at L = 0.5
(NMOS) and L = 0.3 (PMOS).

## Long feet stopped starving the line
Cause: feet of W = 0.6, L = 6 idle with their drain at ground, where half of
their channel charge sits on the drain. At turn-on that charge pulled the
starved node down at once, the coarse line ran at 1 ns instead of 3 ns, and a
coarse code moved the delay by 2 ps (range bench, tt, schematic).
Fix: a PMOS steering switch in each starved stage holds the foot's drain at
VDD and keeps the foot current flowing while the stage input is low, so the
foot is saturated when the switch pair hands the current to the starved node.

## Slow VSN line skewed the fine half range
Cause: with the VSN diode and feet at W = 1.4, L = 5.6 the line settled with a
time constant near 10 ns. The range bench measured mid-code two cycles after a
jump from code 31, still 20 ps long, and fine_half_to_coarse read 0.91 at
ff_hot (range bench, schematic).
Fix: W = 1.1, L = 4.4 for the diode and feet, with a time constant near 6 ns.
fine_half_to_coarse is 1.39 at ff_hot (range bench, schematic fine line).

## Path mismatch on the edge of its row
Cause: with an offset of 130 units and a starved delay of 3.9 ns the paths
bench gave 184 ps at three sigma plus a 16 ps mean, 200.2 ps against the
200 ps row (tt, 30 samples, schematic). Mismatch in picoseconds grows with the
starved delay.
Fix: an offset of 80 units with a 54 nA unit and feet at the diode's full
current, which keeps the coarse step near 33 ps with a starved delay of about
2.5 ns. The row reads 148 ps with the extracted fine line (tt, 30 samples).

## Drawn fine line not monotonic
Cause: in the first drawing the VFN track ran beside the FB0 and IN tracks
(2.4 fF from FB0), so code changes and clock edges kicked the limiters' bias.
The extracted steps alternated near +11 and -4 ps (fine bench, tt, extracted,
max 12.76 ps, min -8.02 ps).
Fix: a new track order, with no code or switching track beside VFN.

## Carry error at the 15 to 16 step of the drawn fine line
Cause: the F4 line coupled about 0.43 fF into VFP, which reached the shared
VBN line through the gate-drain capacitance of the bias copy's reference. VBN
had not settled 10 ns after the code change, and the 15 to 16 step read
+12.18 ps followed by -2.68 ps (fine bench, tt, extracted). Removing only the
VBN and VFP coupling capacitors from the extracted netlist cured it.
Fix: the bias devices sit in their own region, and no code, bit or switching
track shares length with VBN, VFP or VFN. The steps are 3.68 to 3.93 ps at tt
(fine bench, extracted).

## Comparator offset of -38.9 ps at ss_cold
Cause: in the first comparator front end the first stage's gain was below 1
and the mirror stage behind it integrated, so the slow CLK_FB edge reached the
latch later than REF (bpd bench, ss_cold, schematic).
Fix: two resistively loaded stages before the mirror stage.

## REF moved when the detector powered down
Cause: with the comparator's tail switched off, the input pair's source
floated up and took about 2 fF off REF, which moved REF by -3.9 ps when
BPD_EN fell (bpd bench, tt, schematic). With the loads switched off instead,
the disabled input device sat in triode and loaded REF slightly more than the
enabled pair, +1.4 ps at ff_cold_high.
Fix: the tail stays on and the loads switch off, and two standard-Vt gates
that have a channel only while enabled balance the load. REF moves by -0.65,
-0.81 and -0.49 ps at tt, ss_cold and ff_hot (bpd bench, extracted).

## Divider mismatch in the detector
Cause: the first mid-swing dividers of 0.35 x 6 um resistors mismatched by
about 13 mV, and the 30-sample spread reached 15.3 ps at mean plus 3 sigma
(bpd bench, tt, schematic).
Fix: 5 kohm dividers of 1.41 x 20 um resistors.

## Drawn detector offset of 52 ps, then 20 ps, at tt
Cause: one metal3 track per net with long stubs put 20 to 58 fF on internal
nodes, and the couplings differed between the two halves (bpd bench, tt,
extracted).
Fix: packed tracks beside the device row, mirrored straps, and a stronger
restoring inverter and NOR (2.0 ps at tt, extracted).

## Drawn detector did not resolve at ss_cold
Cause: with 38 fF on Q and QB the latch did not raise LATE or EARLY within the
bench's 7 ns near balance (bpd bench, ss_cold, extracted), so the run was void.
Fix: a two-unit latch at the centre of the row.

## Drawn detector spread three times the schematic's
Cause: the wiring on the inner nodes (about 31 fF on Q and QB, 13 to 19 fF on
REFB and SETB) made the latch slow, 1.59 ns to resolve at tt against 0.50 ns
on the schematic, so its threshold mismatch turned into time. The 30-sample
row read -23.0 to +30.4 ps at mean plus and minus 3 sigma (sigma 8.9 ps)
against 15 ps (bpd bench, tt, extracted). Offsetting one gate at a time by
10 mV in the extracted netlist showed each latch NMOS at about 1.3 ps and the
restoring inverter's NMOS and the NOR pull-up at about 1 ps each.
Attempts, each with 30 samples at tt on the extracted detector:
1. Latch 2 to 4 um, restoring inverter NMOS 2 to 4 um, NOR pull-ups 4 to
   6 um: -12.1 to +19.0 ps, sigma 5.2 ps, offset 3.9, 10.7 and 4.3 ps at tt,
   ss_cold and ff_hot. Kept.
2. Input pair 2.5 to 5 um with the load balance and the replica's far-end
   capacitor re-trimmed: the tt offset moved to 21.0 ps, because REF is driven
   through 3.2 kohm and a larger pair changes its edge near mid-swing. Not
   kept, and not run over mismatch.
3. Attempt 1 with the first stage's tail 4 to 8 um and loads 2 to 4 um:
   -24.6 to +14.1 ps, sigma 6.5 ps. Not kept.
After attempt 1 the input pair and its tail set most of the spread: the
device on the divider side costs 3.9 ps per 10 mV, which points at the first
stage's delay following its tail current, but that is not proven. The row
stays open with its best figure, 19.0 ps.

## Stale detector layout
Cause: Magic exits 0 after a Tcl error and keeps the GDS it wrote before, and
the layout rule depended on the drawing script alone, while layout/bpd.tcl
reads its device sizes from spice/bpd.spice. A changed schematic was simulated
with the old drawing (bpd bench at the crossings gave the old figures).
Fix: the layout rule removes the old GDS first and depends on the block's
schematic too.

## Supply above 80 uA after the coarse rework
Cause: the steered feet, the 8 uA reference and a VSP copy at half of the VSN
current raised the locked supply to 83.0 uA at tt (calibrate bench, extracted
fine_line, first-cut detector), against the 80 uA aimed at. The first-cut
detector's input inverters also kept switching on every edge while disabled.
Fix: a VSP copy at a third of a VSN finger (81.3 uA), then the comparator
detector, which draws only leakage while disabled: 78.8 uA at tt (CI run,
extracted core).

## Replica off the tile path at hot, resistive passives
Cause: the replica net's 3.2 kohm li resistor has about a sixth of the
temperature coefficient of the tile net's met3 and a smaller resistance corner,
so at ff_hot_rc_high REF runs 51.2 ps ahead of the tile path on the nominal
net (range bench, nominal_skew_ps, crossed corner), against the 30 ps of
nominal_skew.
Fix: not made. A metal resistor of 3.2 kohm is several mm long. The loop
corrects the difference, which uses 51 ps of the 401 ps earlier range there,
and the case is in the pending list.

## Detector offset over 15 ps at one crossing
Cause: the drawn detector's decision point moves to 16.2 ps at ss_cold_rc_low
and 14.9 ps at sf_typ (bpd bench, extracted), after the latch and the stages
before it were widened against the drawn wiring.
Fix: not made. The channel locks at both with residuals of 16.8 and 14.1 ps
(calibrate bench, crossed corners), and the case is in the pending list.

## Model tile clock unknown on every rising edge
Cause: Icarus 13 returned 1 from `$isunknown` on the concatenation of CLK_IN
and the two code buses while every bit was known, so the model drove
CLK_TILE unknown at each rising CLK_IN and the logic bench's reset cases saw
tile clock phases of 6 ns. Fix: the model tests for unknown bits with a
reduction XOR compared with `1'bx`, and the logic bench checks the tile
clock's shortest phase in its reset cases.

## BPD_EN missed its output budget in the flow
Cause: the detector enable's flop has an asynchronous set, so synthesis used
dfstp_1, 1.31 ns from clock to Q at the slow corner with the derate, and the
flow bench read -0.01 ns of setup slack against the 2 ns that BPD_EN and the
codes get after CLK_CTRL. The resizer never swaps a flop's type. Fix: the
flow's config keeps every flop with a set input out (dfstp, dfsbp, dfbbp,
dfbbn), so synthesis uses a reset flop and an inverter, and the setup slack is
+0.197 ns.

## Reset bound failed on the path to BPD_EN
Cause: OpenSTA takes an output delay off a set_max_delay that ends at that
port, so the 10 ns bound from RST_N to BPD_EN failed by 8.66 ns. Fix: a
separate RST_N to BPD_EN bound, raised by BPD_EN's output delay, leaves the
port the same 10 ns.

## CI over its time aim
Cause: the model bench runs its own transistor calibration, its table runs
and two drift runs at every corner (about 30 CPU minutes each), and the sweep
bench makes the tables again for its sweep (about 12 each), because benches
share no results. `.ci/run` took 2872 s on 8 cores against the 30 minutes
that CI aims at.
Fix: the sweep runs inside the model bench on its tables, the detector
bench's edges come earlier in each transient and its bisection stops at a
0.4 ps bracket, the paths bench reads the third reference edge, and the fine
bench steps at 20 ps. Three CI runs of the final circuits took 124 to 139 CPU
minutes, within the 150 that two cores allow but not reliably within the 120
that leave room for the next benches, so the item stays in the pending list.

## Model bench lost the channel of its calibrate deck
Cause: the calibrate deck was split so that the reset-after-lock deck shares
its channel (benches/channel.spice), and the model bench, which rebuilt the
deck on its own header by dropping every include line, dropped the channel
with them. Fix: the model bench reads the bench's own included files in, and
drops only the includes of the cells, the tile net and the kit.

## Mismatch histogram read only the row's bounds
Cause: for a row judged on a statistic, signoff's spec/values.csv holds the
two bounds of the three-sigma band, not the samples, so `make plots` stopped
at the path mismatch histogram. Fix: the generator reads path_skew_ps from
each sample's run log and fails on a sample that is missing, printed twice
or garbled.

## Cut waveform read as a failed lock
Cause: the calibrate post script read a waveform cut at 17,000 of its 34,851
lines as a channel that never locked (locked 0, residual 78 ps, exit 0),
although final.txt held the locked codes. Nothing compared the waveform's
length with the run.
Fix: every deck writes the time of its last point into final.txt as
end_time, and the post scripts and the model bench's table readers fail when
the waveform ends elsewhere.

## Drift printed as half the temperature span
Cause: drift_ps was the larger move of the held skew at 0 or 85 C from the
model's own locked skew, which comes from other tables. At tt it printed
16.7 ps of a 25.9 ps span from 0 to 85 C, and at ss_cold 38.8 ps of 40.6 ps
(model bench, CI run of acab2f6).
Fix: drift_ps is the held skew at 85 C less the held skew at 0 C, both from
the one model run on the tables moved to each temperature.

## Larger time steps moved the path delays
Cause: the benches' tran step of 20 ps is also their largest step, and nearly
every point of a run is one step apart. Raising the largest step to 100 ps
moved the tile path's delay by +41.5 ps and its skew against the replica from
3.6 to 6.5 ps, 200 ps moved the delay by +29.5 ps, and 100 ps with trtol=1 by
+11.4 ps (paths bench, tt, extracted core). A 10 ps step moved the delay by
-2.2 ps and the skew by +0.5 ps.
Fix: the 20 ps step stays, and CI time is saved by shorter runs and tables
built once a corner.

## Earlier reset release moved the residual
Cause: releasing reset at 195 ns in place of 255 ns would save a tenth of
every calibrate run, but at ss_cold the first held edge came 0.7 ps later
(residual 14.0 ps against 13.4 ps, calibrate bench, extracted core), because
the fine lines' bias copies are still settling 60 ns earlier. At tt the
residual moved by 0.05 ps.
Fix: release stays at 255 ns, 200 ns after a supply ramp that now takes
50 ns in place of 100 ns (see the next note for why the margin stays).

## Hold bench counted nine cycles after the bias step
Cause: the post script took the REF edges from the bias step to half a period
before the run's end, and the deck stopped exactly ten periods after the
step. Where REF falls late in the cycle (tt) the window held nine edges, so
the first run at tt ended in an error and gave no figure.
Fix: the window after the step is ten periods long, counted from the step,
and the deck runs on for another 15 ns so that the last edge's CLK_FB is in
the data. A run that stops inside the window now fails with its own message.

## REF early when hot and with high passives
Cause: the replica's 3.2 kohm was li, whose temperature coefficient (about
6.0e-4 per K) and resistance corner are far smaller than those of the tile
net's 0.3 um met3. nominal_skew read 51.2 ps at ff_hot_rc_high, and the paths
bench moved by 27.8 ps from 0 to 85 C at ss_cold.
Fix: the replica's later stages and net are scaled by 1/6, with 1.2 kohm of
met1 at 0.145 um whose own capacitance is part of the net. nominal_skew is
13.6 ps or less at every corner and crossing, and the 0 to 85 C span of the
paths bench 3.9 ps or less (range and paths benches, schematic coarse path,
extracted fine_line and bpd).

## A smaller VSP copy loaded VSN
Cause: halving the VSN copy that made VSP took a long device (L = 11) whose
gate loaded VSN, and VSN's time constant after a code step grew from 6.2 to
7.5 ns (coarse path alone, ff_hot).
Fix: VSP comes from eight DAC units of its own through a small NMOS mirror,
so nothing of the head line hangs on VSN (time constant 5.9 ns).

## Steering window that shortened both paths
Cause: opening the second stage's steering window at the rise of IN made
both paths about 200 ps faster at tt and took about 10% of the range, which
we take to be coupling into VSN through the foot (the waveforms were not
examined).
Fix: none. The change gives back 6 uA and the range stays 310 ps or more at
every corner and crossing (range bench), so it was kept and the cause is
still open.

## Coarse line stopped with both windows gated from its output
Cause: not found. With both stages' steering windows taken from the line's
own output, the replica line stopped switching at tt and ngspice stopped with
"timestep too small" (paths bench).
Fix: that version was dropped. Stage 1 steers from the rise of IN until R0
rises.

## Half the VBP reference left VBP off at release
Cause: at 4 uA the VBP line slews from above at the reference current and was
still 75 mV off at reset release at ss_cold (bias and both DACs alone).
Fix: the reference stays at 8 uA.

## Detector spread judged on one draw
Cause: the kit draws mismatch per device instance in the order of the
extracted netlist, so a redrawn layout deals the same 30 seeds to other
devices. A detector that changed only by 0.35 um of XRFB read 4.97 and then
7.15 ps of sigma over the same seeds, so the 5.2 ps of the earlier best
attempt was a favourable draw.
Fix: each change is judged by its expected sigma as well, from offsetting
every gate of the extracted detector by 10 mV in turn and weighting each by
its threshold spread, and each attempt is still run with its 30 samples.

## Detector layout cells named by width only
Cause: the layout script reused the cell of an L = 0.15 um device for the
longer input pair, and LVS failed on the gate length.
Fix: device cells are named by width and length, and the contacts move with
the gate length.

## No headroom for a current-source tail
Cause: a mirror-biased tail for the detector's first stage sat in triode
before the edge, because the pair's source is within 0.1 V of ground at
1.62 V (trial outside the recorded attempts).
Fix: the triode tail stays.

## Re-centring with the divider missed zero
Cause: the decision point moved by about 8 ps per um of XRFB in attempts 4
and 5, but by 22 ps per um and more in attempts 7 and 8, and attempt 6 was
set from a faster stage-timing deck instead of the bench, so it missed zero
by 5 ps. The cause of the changing slope was not found.
Fix: XRFB is trimmed from bench runs of the nominal sample.

## Delay lines still off at reset release at ss_cold
Cause: after the supply ramp the bias lines start slowly, and the coarse
path with steering windows switches on every cycle only from about 155 ns
after the ramp at ss_cold (95 ns at tt and ff_hot). With release moved to
155 ns after a 50 ns ramp the lines came up just at release, and the
uncalibrated skew, read on the last REF edge before release, took an edge of
a line that had missed cycles: -106.4 ps where the settled paths read
+150.7 ps (calibrate bench, ss_cold, extracted core). The lock itself was
not disturbed, since the first two decisions after release are ignored.
Fix: release is 200 ns after the ramp, and uncal_ps is read on the first REF
edge after release, while the codes are still at 16.

## Ripple prescaler driven from one vector
Cause: each stage of the first ripple prescaler wrote one bit of a shared
vector from its own clock, which Verilator refuses as a signal with several
driving blocks of different clocking, so the d_cosim library did not build.
Fix: each stage holds its own state flop inside its generate block, and the
count vector is assigned from them.

## Gating cell instance named cell
Cause: `cell` is a reserved word of SystemVerilog, so read_slang stopped at
the clock gate's instance of sky130_fd_sc_hd__dlclkp_1.
Fix: the instance is gating_cell.

## Mode pins read only at the poll after a wake-up
Cause: with the clock stopped after lock, a rise of OVERRIDE restarted
CLK_CTRL, but the gated logic ran only at the poll, one cycle in 256, so the
override took effect up to 258 cycles later (scratch testbench on the RTL).
A seen OVERRIDE between wakes then waited for one more poll, up to about
512 cycles, because nothing opened the gate once the synchroniser had
settled (logic bench case override_while_tracking).
Fix: the gate runs on every cycle while the controller is not tracking, and
while a synchronised OVERRIDE waits to take over.

## Clock tree at 50 MHz
Cause: the flow built one clock tree from CLK to every flop, and its nine
large buffers switched on every cycle whatever the gating, about 56 uA while
tracking (flow bench, first routed run).
Fix: the tree is built under the gating cells only, so CLK reaches just the
first gate and the prescaler's first stage.

## Generated clocks of the prescaler
Cause: without -master_clock OpenSTA did not finish on the prescaler's
generated clocks, and with the clocks on each stage's Q_N the flow's
two-corner session timed them as data and reported a false -12 ns hold.
Hold repair then put a delay cell on the first stage's 25 MHz net, which
cost 1.4 to 1.5 uW.
Fix: each generated clock sits on the next stage's clock pin with its master
named, the prescaler's nets are kept from repair, and the repair's pin
swapping, which stopped on those nets, is off (SKIP_PIN_SWAP).

## Prescaler read from Q_N at every stage
Cause: taking every stage's output from Q_N slowed the ripple enough that
the N = 65536 decode missed setup by 1.9 ns at the slow corner.
Fix: only the first stage is read from Q_N, where it saves the most power.

## Tracking droop before the first wake
Cause: the track deck waited for LOCKED and then for the next rise of
BPD_EN, but LOCKED reaches the deck through its probe bridge before BPD_EN's
buffer has fallen, so the search's own BPD_EN was taken for a wake and the
droop began 40 ns after lock (track bench, tt, first run).
Fix: after LOCKED the deck waits for BPD_EN to fall before it looks for a
wake.

## Slow synthetic waveforms in the tracking tests
Cause: the synthetic signals of the track tests were sampled by walking
every edge for each sample, so one 1.9 us run took 7 s to build and the
tests 83 s.
Fix: the samples find their edge by bisection over the sorted edges.

## Tables at 0 and 85 C moved only the locked codes
Cause: the first tables at 0 and 85 C took the held run's delays for the
locked codes and the corner's for every other code, so a search at 0 C saw
a coarse line with a step at the locked code, landed on the wrong coarse
code, and the tracked skew ran away (model bench, first tracking runs).
Fix: every coarse code moves by as much as the locked one did, and the fine
codes come from a sweep at the locked coarse code anchored on the held run.

## Tracking on the model too slow in Icarus
Cause: the driver delay was interpolated again on every edge, and a run at
N = 4096 took 33 to 61 s.
Fix: the driver delay is cached until the load, drop or temperature changes,
and the runs use N = 256, whose window figure equals those at 16 and 4096 on
the model because the ramp is counted in intervals.

## Controller over its tracking current
Cause: at N = 4096 the ripple prescaler (6.7 uW), the two gating cells
(1.3 uW) and the decode with its hold buffer take nearly all of the
controller's 9 uW, and the routed wires of the prescaler's first stages move
the total by about 0.1 uA from one placement to the next. The first routed
design drew 5.074 uA against 5 (flow bench).
Fix: partly made. The decode's fastest input meets one nor2, the first gate
drives its few sinks without a tree, and the placement density is 0.75,
which gave 5.006 uA. The row stays open in signoff/pending with its tries.

## CI's CPU time with every core simulating
Cause: with signoff running a simulation on each of eight cores, every
ngspice run took about 60 % more CPU than alone, through the shared caches,
and .ci/run printed 173 CPU minutes for figures that cost 122 with four runs
side by side (commits f7289b4 and 2901327).
Fix: .ci/run gives signoff half of the cores, and two at least.

## CI's CPU time over 150 minutes
Cause: runs of commits bfd56b6 and cfef6f2, whose circuits, benches and
logic are those of 2901327, printed 160 and 167 CPU minutes (2928 and
3078 s) with signoff on four of eight cores, against 122 (2198 s), with the
same figures to the printed digit. Every bench took longer: bpd 12.2 run
minutes against 7.5, model 43.3 against 29.5, calibrate 39.8 against 30.9
(cfef6f2 against 2901327). Simulations side by side slow each other on this
machine: the calibrate deck at tt of the cfef6f2 run took 242 s within it,
137 s alone and 202 to 219 s beside a second copy, while the host's steal
time stayed under 1 %.
Fix: not yet made. The benches need less CPU, not fewer rows: the planned
start-up bench lets the other calibrate runs skip the start-up. The item
stays open in signoff/pending with the runs.
