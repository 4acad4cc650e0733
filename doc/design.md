# Design of the deskew channel

## How the channel works

The channel delays the 50 MHz reference twice. The tile path runs through a
coarse and a fine delay line into the tile driver, which drives the compute
tile's clock net. The replica path is the same coarse and fine line held at
mid-code (16, 16), followed by a replica of the tile driver with a 1/6 copy of
the nominal net as its load. Its far end is REF, the edge that the tile clock
is aligned to. The detector (bpd) compares REF with CLK_FB, the far end of the
tile net, on every rising edge.

Skew is the time of CLK_FB crossing VDD_DRV/2 less the time of REF crossing
VDD/2, so a positive skew is a late tile clock.

The controller (rtl/deskew_ctrl.sv) runs on CLK_CTRL, the inverted reference,
so it samples LATE and EARLY 10 ns after the compared edges left CLK_IN and
changes the codes while the lines carry only a falling edge. After reset it
ignores two decisions, then steps the coarse code once a cycle until the
decision changes sign, and does the same with the fine code. It then drops
BPD_EN, which powers the detector down and stops CLK_CTRL, and raises LOCKED.
The worst-case search is 38 cycles.

A coarse search that reaches 0 or 31 without a sign change still hands over to
the fine search, because a skew inside the specified range can need the coarse
extreme plus part of the fine range at the slow corner. The range flag is set,
and LOCKED stays low, only if the fine search also ends at an extreme. A
watchdog stops the search at 96 cycles with its own flag.

## Blocks

| Block | Design |
|---|---|
| clock_input | Input inverter, two identical path buffers, and CLK_CTRL gated by a latch that is transparent while the inverted clock is low, so BPD_EN can change at any time without a runt pulse. |
| bias | Ten-finger NMOS diode on IBIAS (2 uA from the bench) driving the VBN line, and the one PMOS reference of both coarse DACs: 8 uA into a 148-finger diode on the VBP line. |
| coarse_dac | PMOS unit sources of 54 nA (W = 0.42, L = 4) on the shared VBP line. An 80-unit offset plus the 31 code units are steered either into the VSN diode or into an identical dump diode, so the supply current does not change with code. Eight more units feed a small NMOS mirror that makes VSP, so VSP does not follow the code and puts no load on VSN. Code 31 gives the least current and the longest delay. |
| coarse_line | Two current-starved inverters, both edges starved (NMOS foot on VSN, PMOS head on VSP), each restored by a long-channel inverter. A PMOS steering switch holds each foot's drain at VDD in a window before the stage input rises. |
| fine_line | Two inverters loaded by binary-weighted unit NMOS varactors (31 per stage), whose channels are driven by the inverted code bit. The loaded stages are starved from a local fixed copy of the bias, so the fine step goes as C V / I like the coarse step and follows it over corners. Drawn. |
| tile_driver | Four tapered inverters on VDD_DRV (NMOS 1, 6.72, 18 and 48 um). |
| replica_driver | The tile driver's first stage at full size with the same load (the 1/6 second stage plus dummy gates), the later stages at 1/6, and a 1.2 kohm met1 resistor with 167 fF in all. The end capacitors are reduced by the wire's own capacitance, and the far one also by the drawn detector's input (10.7 fF) and the REF wiring. |
| bpd | Two comparators on VDD, each judging its input at half of its own rail, then the restoring inverter, the NOR with the enable, a NAND racing latch and Schmitt output inverters. Drawn. |

## Matching of the two paths

The loop removes any fixed difference between the tile path and the replica
path, so their mismatch does not show in the residual. It uses up correction
range instead. In the first cut every mirror that a whole path relied on was a
small device in weak or moderate inversion, and the two paths at mid-code
differed by about 190 ps at one sigma (paths bench, tt, schematic). The coarse
path was rebuilt around four changes.

- One PMOS reference for both DACs. The reference diode sits in the bias block
  and drives one VBP line, so its mismatch moves both paths alike. The DAC
  units are W = 0.42, L = 4 fingers of the diode's geometry.
- Feet in strong inversion. The VSN diode and every foot are one W = 1.1,
  L = 4.4 finger at about 5 uA (gm/I near 5), where the first cut had
  W = 1, L = 1 fingers at gm/I near 17.
- Steered feet. A long foot that idles with its drain at ground shares its
  channel charge with the starved node at turn-on, which is why the first cut
  had to keep its feet small. Each starved stage now has a PMOS steering switch
  that holds the foot's drain at VDD and keeps its current flowing while the
  stage input is low. At the input's rise the switch pair hands the current
  over, and X falls from VDD at the foot's current. Steering for the whole
  low half of the period cost about 10 uA for the two paths, so it now runs
  only in a window before the input rises. Stage 0 steers once the line's own
  output has fallen, and stage 1 from the rise of IN until R0 rises, which is
  a little over a nanosecond.
- Long restoring inverters. X falls slowly (about 0.6 mV/ps) and a minimum
  NMOS mismatches by about 50 mV in this PDK, so the restoring inverter's trip
  point moved the edge by tens of ps. The restoring inverters are now
  L = 0.5 (NMOS) and L = 0.3 (PMOS).

Mismatch in picoseconds grows with the starved delay, so the line has two
starved stages instead of three and about 2.5 ns of starved delay at mid-code.
An offset of 80 units keeps the largest coarse step near 33 ps at every corner
and crossing (range bench, schematic), well below 15 fine steps.

The paths bench holds both paths at mid-code on the nominal net and prints
their skew. Its 30-sample row reads -136.6 to 172.0 ps at three sigma about
the mean (tt, extracted fine_line and bpd, the CI run in the README), where the
netlists before the steering windows and the 1/6 replica read 157 ps. The
figure carries the sampling spread of 30 samples: the same bench with its
lines in another order drew other samples and read 186 ps. The 100-sample run
is the better estimate of the spread (`make paths_mismatch`, or the plot run
of `make plots`, which is the same bench).

| Run | Samples | Mean | Sigma | Worst sample | 3 sigma about the mean |
|---|---|---|---|---|---|
| paths bench, tt, commit 242cf2e, from `make plots` | 100 | 6.1 ps | 46.4 ps | sample 25, +150.0 ps | -133.1 to +145.3 ps |

### Coarse carry over mismatch

The coarse DAC's largest carry, 15 to 16, has the most units switching and so
the widest spread of its step. Where a step grows past the fine travel from
mid-code, a fine search that follows a coarse freeze ends at its extreme.
The margin is smallest at ff_hot, so `make carry_mismatch` runs the range
bench there over eight fixed-seed samples (row carry_mismatch in
benches/long.toml, outside CI).

| Sample | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| largest coarse step (ps) | 32.5 | 34.6 | 34.5 | 36.0 | 36.3 | 40.0 | 34.9 | 34.1 | 33.0 |
| fine_half_to_coarse | 1.43 | 1.31 | 1.33 | 1.24 | 1.30 | 1.09 | 1.33 | 1.47 | 1.35 |

The run is the range bench at ff_hot on commit 6e37e50, whose tile path is
that of the CI run in the README (extracted fine_line and bpd, schematic
coarse path). Every sample keeps fine_half_to_coarse above 1, the worst
(sample 5) with 9 % to spare. Its largest step is not the 15 to 16 carry
(23.1 ps) but the 23 to 24 carry (40.1 ps), where bit 3 turns on as bits 0 to
2 turn off, so every carry of the DAC needs the margin, not only the middle
one.

### Settling of the bias lines

Two lines limit how large the matched devices can be. VBP carries every unit
gate of both DACs. At 8 uA it is within 0.1 mV of its final value by reset
release at ss_cold (bias and both DACs alone, supply ramp in 100 ns). In the
calibrate run at ss_cold the replica path's delay still creeps by about 100 ps
after release, settling with a time constant near 70 ns, because the fine
lines' bias copies on VBN start slowly. The creep is common to both paths: the
skew of the two paths at mid-code stays between 139.1 and 139.6 ps from 180 ns
to the first code step at 340 ns (calibrate bench, ss_cold, extracted
fine_line, schematic bpd).

VSN moves with every code step. A larger diode and feet match better but load
VSN more, and the diode's gm is fixed by the DAC current. The chosen size
settles VSN with a time constant near 6 ns (coarse path alone, ff_hot, after a
jump from code 31 to 16, fitted 2 to 8 ns after the step: 5.9 ns, against
6.2 ns with the earlier netlists). The delay error one cycle after that jump
is 96 ps, against 106 ps before. So 10 ns after a one-code step about a
quarter of the step (some 8 ps) is still missing. The coarse search can
therefore freeze about a third of a code late, which the fine search covers:
fine_half_to_coarse is at least 1.41 at every corner and crossing (range
bench).

VBP now also carries the sixteen units that make the two VSP lines. At
ss_cold it is 0.4 mV off at reset release and within 0.05 mV at the first code
step at 340 ns (bias and both DACs alone, supply ramp in 100 ns).

## Replica net

The replica stands for the tile path on the nominal net, so REF must move
with the tile net over temperature and over the res and cap corners. The tile
net of the benches is 200 ohm of 0.3 um met3 between two MIM capacitors of
0.5 pF. Its resistance rises by 32% from 0 to 85 C (tc1 3.42e-3 per K) and
moves by +51% and -31% in the res corners, mostly because a 0.3 um line loses
a large share of its width.

The replica's later stages and its net are scaled by 1/6. Its resistor is
1.2 kohm of met1 at 0.145 um, 1.03 mm as a serpentine. Met1 has nearly the
temperature coefficient of met3 (3.18e-3 against 3.42e-3 per K), and at this
width its width loss in the res corners moves it by the same fraction as the
tile net's met3 (+51% and -32%). Magic's capacitance table gives about
85 aF/um for an isolated met1 line, so the wire carries about 87 fF of its
own. In the schematic it is split over four resistor sections as estimated
wire loads, and each MIM end capacitor is reduced by half of it, so that the
whole net is 167 fF. The far capacitor is reduced further by the detector's
input (10.7 fF as drawn, enabled, small-signal at mid-swing at tt) and 3 fF of REF wiring. At 1.2 kohm a fF on REF moves
it by about 1.2 ps, against 3.2 ps with the old 3.2 kohm.

Note that the wire loads are plain capacitors, which do not follow the cap
corner, while the bench's tile net is all MIM. About half of the replica's
capacitance therefore stays put when the tile net's rises by 13% in the high
cap corner, and REF runs early there. We take this to be most of what remains
at the two corners with high passives (ss_cold and ff_hot_rc_high read 12.4
and 13.6 ps), while the two with low passives read -3.0 and -5.6 ps (ff_hot
and ss_cold_rc_low).

The detector sees a different REF edge through the smaller resistor. The bpd
bench reads a decision point of 3.1, 10.0 and 4.2 ps at tt, ss_cold and ff_hot
(extracted bpd), against 3.9, 10.7 and 4.3 ps with the li replica, and REF
moves by at most 0.36 ps when BPD_EN falls.

### Nominal skew

The range bench prints the skew of the two paths at mid-code on the nominal
net as nominal_skew. Every corner and crossing is in the table below (range
bench, schematic coarse path, extracted fine_line and bpd). The li figures
at the three sign-off corners are from the sign-off run of commit acab2f6,
those at the crossings from commit 1e52148. The crossings also stand beside
the other block figures in "Crossed corners".

| Corner | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | ff_cold_high | sf_typ | fs_typ | sf_cold_low | fs_cold_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal_skew (ps), li at 1/16 | 3.9 | 6.3 | 11.3 | 6.0 | 21.2 | -2.0 | 1.4 | 5.2 | -5.1 | -0.5 | -11.6 | 51.2 |
| nominal_skew (ps), met1 at 1/6 | 2.4 | 12.4 | -3.0 | 0.9 | 3.6 | -2.8 | 2.0 | 2.7 | 2.0 | 3.0 | -5.5 | 13.6 |
| nominal_skew (ps), met1 at 1/6, far capacitor trimmed for the redrawn detector | 4.9 | 16.6 | -1.4 | | | | | | | | -3.8 | 18.4 |

The last row is the design of the CI run in the README (its three corners)
and the range bench at two crossings on the same commit, 242cf2e. The
redrawn detector loads REF with 10.7 fF (small signal at mid-swing), so the
far capacitor gives up 3.8 fF more. Together they moved nominal_skew by 1.6
to 4.8 ps from the row above. The other crossings were not run again.

The move over temperature comes from the paths bench, which holds both paths
at mid-code on the nominal net, run at 0 and 85 C with each corner's process,
supply and passives (`--at temp=0,85`, nominal sample, extracted fine_line and
bpd). The old li replica is the same bench on the netlists before the change.

| Corner at 0 and 85 C | li at 1/16, 0 C | 85 C | span | met1 at 1/6, 0 C | 85 C | span |
|---|---|---|---|---|---|---|
| tt (1.8 V) | -1.7 | 15.2 | 17.0 | 1.7 | 2.4 | 0.6 |
| ss_cold (ss, 1.62 V, res and cap high) | 6.8 | 34.6 | 27.8 | 12.6 | 13.2 | 0.6 |
| ss_hot_low (ss, 1.62 V, typical passives) | -8.8 | 6.2 | 15.0 | 2.2 | 0.8 | -1.4 |
| ff_hot (ff, 1.98 V, res and cap low) | -5.2 | 11.6 | 16.7 | -7.5 | -3.6 | 3.9 |

All figures are path_skew_ps in ps. The span that is left is of the order
that the small difference in tc1 between met1 and met3 gives, about 2% of the
replica net's resistance over 0 to 85 C.

### Structures we did not use

| Structure | Why not | Source of the figure |
|---|---|---|
| li at 1/16 (the first replica) | tc1 of 6.0e-4 per K and a small res corner against met3. REF runs early when hot and in the high res corner: nominal_skew 51.2 ps at ff_hot_rc_high, span over 0 to 85 C of 17.0 ps at tt and 27.8 ps at ss_cold. | range and paths benches, schematic coarse path, extracted fine_line and bpd |
| metal at 1/16 | 3.2 kohm of minimum met1 is about 2.6 mm (the model's effective width is 0.10 um) with some 220 fF of its own, against 62.5 fF for the whole scaled net. | hand calculation from the kit's sheet resistance and Magic's capacitance table |
| li with a series metal section | The mix takes a tc1 between li's and metal's, so some of the error stays, and the metal section still brings its own capacitance. Half of each gives about 1.9e-3 per K, so REF would still run about half as early as with li alone. | hand calculation |
| met3 or met4 at 0.3 um, 1/6 | The same layer and width as the tile net would track it exactly, but 1.2 kohm is 7.2 mm with about 620 fF of its own, against 167 fF. | hand calculation |
| met1 at 1/7 or 1/8 | About 3 uA less at 1/7, but the far MIM capacitor is left with about 11 fF, so a wire that comes out 20% above its estimate cannot be absorbed. At 1/8 the wire (116 fF) and the detector's input leave nothing for the far capacitor. | hand calculation |
| wire loads drawn as MIM capacitors | They would follow the bench's all-MIM net in the cap corners, but the drawn replica would then need capacitors that its wire already provides. | none |
| met1 at its minimum width of 0.14 um | It moves by +53% and -32% in the res corners against +51% and -31% for the tile net. 0.145 um matches both within a percent. | hand calculation from the res corner parameters |

## Supply current

The scaled replica costs about 13.5 uA more than the li one, mostly the
charge of its larger net. We gave most of it back in the coarse path, where
the steered feet were the largest item that is not a net or a drawn block.
The table splits the current after lock by block, from a run of the channel at
the codes that the calibrate bench locks to at tt (12, 22), with the detector
off and each block on its own supply source (tt, schematic coarse path,
extracted fine_line and bpd). The run is not kept as a bench, and the totals
agree with idd_locked_ua of the calibrate bench within 0.3 uA.

| Block (uA at tt) | li replica at 1/16 | met1 replica at 1/6 | with the coarse path changes |
|---|---|---|---|
| clock_input | 2.1 | 2.1 | 2.4 |
| bias (VBP reference) | 8.1 | 8.1 | 8.1 |
| coarse_dac, both paths | 15.2 | 15.2 | 13.9 |
| coarse_line, both paths | 16.3 | 16.3 | 10.2 |
| fine_line, both paths | 24.7 | 24.7 | 24.7 |
| replica_driver and net | 10.1 | 23.6 | 23.6 |
| IBIAS | 2.0 | 2.0 | 2.0 |
| total | 78.6 | 92.0 | 85.0 |
| idd_locked_ua, calibrate bench | 78.8 | 92.3 | 85.1 |

Two changes give the current back.

- Steering windows. Stage 0 steers once the line's own output has fallen,
  which is some 4 ns after IN falls, and stage 1 only from the rise of IN
  until R0 rises. The coarse lines fall from 16.3 to 10.2 uA. FN1 now rises
  while stage 0 switches, which we take to couple into VSN through the foot
  (the waveforms were not examined). Both paths are about 200 ps faster at tt
  (paths bench) and the range is about 10% smaller (earlier range 359 against
  408 ps at tt, range bench).
- VSP from its own units. Eight DAC units feed a small NMOS mirror into a VSP
  diode a quarter of a head's W/L, where a copy of VSN used to make it. The
  heads set only the falling edge, which the loop does not compare, so VSP
  need not follow the code. The copy's gate no longer loads VSN, which settles
  a little faster than before.

The rows that the coarse path bears on were run again with both changes
(nominal sample, schematic coarse path, extracted fine_line and bpd):

| Check | Result |
|---|---|
| calibrate, tt, ss_cold, ff_hot | locked, residual 3.8, 13.1 and 7.2 ps, in 13, 20 and 17 cycles |
| calibrate, ss_hot_low and ff_hot_low | locked, residual 3.1 and 7.0 ps |
| calibrate_early, ff_hot | locked, residual 2.3 ps |
| range, every corner and crossing | earlier range 310 ps or more (ff_hot_low), later range 363 ps or more, fine_half_to_coarse 1.41 or more (ff_hot_rc_high) |
| fine, tt, ss_cold, ff_hot | largest step 4.18 ps (ss_cold), monotonic |
| paths, 30 samples at tt | 169.5 ps, mean plus 3 sigma |

After lock the calibrate bench reads 85.1 uA at tt, 79.2 uA at ss_cold and
96.9 uA at ff_hot (89.3 uA at ff_hot with the li replica). Only the typical
figure has a row, but note that ff_hot is close to 100 uA, so the current that
tracking adds must be budgeted there as well. At tt the figure is 3 uA above
the 82 uA that would leave room for tracking. Most of the rest is in the
drawn fine lines and the VBP reference.

We did not halve the VBP reference current (8 uA). At 4 uA VBP is still 75 mV
off at reset release at ss_cold (bias and both DACs alone, supply ramp in
100 ns), because the line slews from above at the reference current.

## Why the fine line is starved

With a plain inverter chain the fine step shrinks at the fast corner (ff, 1.98 V,
85 C) while the coarse step, set by a fixed bias current, grows. Fifteen fine
steps then no longer cover one coarse step there, and a search that freezes
the coarse code on the wrong side of the tile edge ends in a range flag. We
starve the loaded fine stages from a fixed copy of IBIAS instead, so that both
steps scale as C V / I. The range bench prints the ratio as fine_half_to_coarse
at every corner.

## Detector

The planted CLK_FB edge is about twice as slow as REF and rides on a supply
100 mV lower. In the first cut both inputs went into plain inverters, each on
its own input's rail, and the decision point moved with the edge rate and the
supply (bpd bench, -28.1 ps at ss_cold). Each input now goes into a
comparator on VDD whose other input is half of that input's own rail (matched
5 kohm dividers of res_high_po_1p41, switched off with the detector). CLK_FB is
therefore judged at VDD_FB/2 whatever its slope, and both comparators are
equally fast from the same rail. Two resistively loaded stages and a
mirror-loaded stage give a rail-to-rail output before the restoring inverter,
the NOR with the enable and the NAND racing latch. The latch and the Schmitt
outputs are as in the first cut, after "A Study on Clock Skew Calibration for
Time-interleaved A/D Converters and Time-Resolved CMOS Image Sensors"
(section 3.2.1) and, for the Schmitt trigger against metastable outputs,
"Column parallel SS-ADC with TDC using multi-phase clock signals for CMOS
imagers" (section 3).

When BPD_EN falls, the comparators' tails stay on and their loads turn off, so
no current flows and the input devices keep their sources at ground. Two
standard-Vt gates that have a channel only while enabled balance the input
load between the two states, so REF moves by less than 1 ps at the fall of
BPD_EN (rows bpd_ref_shift and bpd_fb_shift). Each input presents 10.7 fF at
mid-swing while enabled and 10.0 fF while disabled (extracted bpd, tt, small
signal at 0.9 V). While enabled the detector draws 1.4 mA from VDD with both
inputs low and 2.5 mA with both high, and 0.17 mA from VDD_FB. Disabled, it
draws only leakage.

A tracking wake must not move the edges either. The bpd bench therefore also
wakes the disabled detector through a kit buf_1, as the channel drives
BPD_EN, and compares the first REF and CLK_FB edges after the rise with those
of the disabled detector (rows bpd_ref_shift_rise and bpd_fb_shift_rise).
BPD_EN rises 3.3 to 3.7 ns ahead of the edges there, while a wake in the
channel raises it 12.5 to 12.9 ns ahead of the next REF edge (track bench),
so the bench gives the detector less time to settle than a wake does.

| Figure (bpd bench, extracted bpd) | tt | ss_cold | ff_hot |
|---|---|---|---|
| REF shift when BPD_EN rises (ps) | +0.26 | -0.23 | +0.26 |
| CLK_FB shift when BPD_EN rises (ps) | +0.03 | -0.03 | +0.03 |
| BPD_EN rise to the REF edge (ns) | 3.60 | 3.33 | 3.66 |

At tt and ff_hot the rise undoes the fall's shift exactly. At ss_cold the
detector has not quite settled 3.3 ns after the rise. With the clock edges
2, 4, 8 and 12 ns after BPD_EN's source, the REF shift there reads +0.09,
-0.24, +0.27 and +0.27 ps, the last two equal to the enabled detector's, so a
wake's first edge sees the settled load. Driving BPD_EN from the buffer
instead of an ideal source moved the offset by less than 0.001 ps and made
the resolve time 2 to 6 % longer (1.08, 2.08 and 0.85 ns).

The input pairs are lvt devices at L = 0.3 um, so their threshold spread is
about 30% lower than at 0.15 um, and the first stage's loads are 1.5 um wide, so
the second stage gets a larger swing. The FB divider's lower resistor (XRFB)
is 0.2 um shorter than the REF one, which puts the nominal decision point at
zero at tt. Each 0.1 um of XRFB moves it by about 0.8 ps.

The decision point, its resolve time and the REF shift at the three corners
are in the README's results table, from the CI run. The crossed corners are
listed with the other blocks' runs.

The spread over the 30 fixed-seed samples at tt is still too wide: mean less
3 sigma is about -22 ps against -15 ps (bpd_offset_mismatch, pending; the
attempt records give each run). The kit draws a threshold shift per instance,
in the order of the extracted netlist, so a redrawn layout can deal the same
seeds to other devices, and the 30-sample sigma of one layout can differ from
the expected one by a third. We therefore judge a change by the expected
sigma. Every gate of the extracted detector is offset by 10 mV in turn, and
each change of the REF path less the FB path is weighted by that device's
threshold spread. That gives 6.2 ps today, of which the input pairs give
4.2 ps, the second stage 3.4 ps and the third stage about 2 ps. The device on
the divider side of each pair costs more than the one on the input, because
with the triode tail it alone sets the first stage's current before the edge.
Every change that slowed the first stage made the later stages cost more, so
closing the row needs a faster front end at the same current or less wiring
on the first two stages' nodes (11 to 12 fF each in the single row). The
row's attempt records give the runs.

## Drawn blocks

Both drawn blocks are placed from the kit's device generators by short Magic
scripts in layout/, and `make layout` writes their GDS to build/layout.

| Block | Script | Size | Arrangement |
|---|---|---|---|
| fine_line | layout/fine_line.tcl | 3286 um2 | NMOS and PMOS rows in one well, one metal3 track per net. Each loaded stage has one row of 31 unit varactors placed symmetrically about the bit-0 unit, with a VSS-tied dummy at each end. Every unit drops across all five bit lines on metal2. The bias devices sit in their own region, and no code or switching track runs beside VFN, VFP or VBN. |
| bpd | layout/bpd.tcl | 4969 um2 | One generator cell per device with its own guard ring, in one row. The FB half mirrors the REF half, the latch sits at the centre, and the inner nets run on packed metal3 tracks beside the row with mirrored metal4 straps. |

The pictures are doc/layout_fine_line.png and doc/layout_bpd.png
(`make layout_png`). signoff/fine_line.toml and signoff/bpd.toml hold each
drawn block alone with its shortest bench, and signoff/deskew.toml gives both
their layout, so every channel bench simulates their extracted netlists.

## Crossed corners

The specification allows any process, supply from 1.62 to 1.98 V,
temperature from 0 to 85 C and any passives corner, so the shortest bench of
each block was also run once at nine crossings outside CI. The configuration
corners/crossed.toml includes signoff/deskew.toml and adds them, and
doc/corners.md holds the table.

## Controller in ngspice

d_cosim prints "XSPICE time is behind vtime" at each CLK_CTRL edge. It happens
when ngspice rejects a time step after the Verilated controller has already
advanced to the end of it, so the event reaches the controller up to about
8 ps late. This does not matter here, because LATE and EARLY are settled for
several ns around the CLK_CTRL rising edge, and the codes change in the half
cycle when the lines carry only a falling edge, far more than 8 ps from any
compared rising edge.

## Reset after lock

A reset can come at any time, also while a rising edge is still in the lines.
RST_N clears LOCKED and raises BPD_EN at once, and BPD_EN restarts CLK_CTRL.
The codes then load 16 at the next CLK_CTRL rising edge, in the half cycle
when the lines carry only a falling edge, and release passes two flops before
the search starts again. No tile clock edge should be lost, doubled or cut
short on the way.

The bench reset_after_lock runs the whole channel on transistors with the
planted late tile of the calibrate bench (1.5 pF net, tile driver 100 mV below
VDD). It locks from the supply ramp, waits four held cycles, and then takes the
next rising edge of CLK_IN that it sees. RST_N falls 3 ns after that edge, so
the edge is still inside the lines, stays low for two periods and rises again.
The run goes on until LOCKED rises again and for four held cycles after it.
Because the edge is found in the run, the reset comes at the same point of the
cycle at every corner, whatever the lock time. RST_N is the power-up reset's
own PWL source, rewritten with `alter` while the transient is stopped.

The post script counts CLK_FB against REF from the REF edge that the reset came
with up to the fourth held cycle after the relock. Each REF rising edge owns a
slot of one period centred on it. A CLK_FB pulse is a stretch above 10 % of
VDD_DRV, and it is a whole edge if it passes 90 % once, rises through
VDD_DRV/2 once and stays above VDD_DRV/2 for a quarter period (5 ns) at least.
Any other pulse is a runt. A slot without a whole edge counts as a missing
edge, every further whole edge as an extra one, and reset_edge_errors is the
sum of missing, extra and runt edges. A runt in place of an edge therefore
counts twice.

The bench is kept out of CI, because one run takes about 5 CPU minutes. Its
entry is in benches/long.toml, which includes signoff/deskew.toml, and
`make reset_after_lock CORNER=ss_cold` runs it at one corner on the nominal
sample.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reset asserted after the CLK_IN rising edge (ns) | 3.00 | 3.00 | 3.00 |
| RST_N low (ns) | 40.0 | 40.0 | 40.0 |
| Codes before the reset (coarse, fine) | 11, 23 | 8, 19 | 13, 22 |
| Codes loaded under reset, after the CLK_IN rising edge (ns) | 16, 16 at 10.29 | 16, 16 at 10.42 | 16, 16 at 10.23 |
| REF edges counted, reset to fourth held cycle after relock | 24 | 23 | 21 |
| Whole CLK_FB edges | 24 | 23 | 21 |
| Missing, extra, runt edges | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Largest skew in the window (ps) | 79.0 | 150.6 | 53.2 |
| Lock cycles from power-up | 18 | 17 | 15 |
| Relock cycles after release | 17 | 16 | 14 |
| Residual before the reset (ps) | 0.16 | 5.04 | 1.53 |
| Residual after the relock (ps) | 0.10 | 4.89 | 1.51 |
| Codes after the relock (coarse, fine) | 11, 23 | 8, 19 | 13, 22 |

All three runs are the reset_after_lock bench on the nominal sample of commit
242cf2e, with extracted fine_line and bpd and schematic netlists for the other
blocks, about 5 CPU minutes each. The mismatch samples were not run.

The largest skew in the window is the uncalibrated skew at mid-code, which
the edges after the code load carry until the search moves the codes. The
channel found the same codes as at power-up. Relock cycles are counted on
CLK_IN like lock cycles, and they read one less only because this release
comes at another point of the reference cycle than the power-up release.

## Skew after lock

Once locked, the codes are held, so the skew moves with whatever the loop no
longer sees: the tile supply, IBIAS and temperature. The hold bench measures
the first two on transistors. It locks the planted late tile as the calibrate
bench does, holds four cycles, ramps VDD_DRV and VDD_FB down by 50 mV over
200 ns and holds ten cycles, then steps IBIAS up by 10 % in 1 ns and holds ten
more. It prints the mean skew of the last four cycles of each window against
the four held cycles, per mV of droop and per percent of IBIAS, and counts
every CLK_FB edge against REF from the lock to the end with the rules of the
reset-after-lock bench. CLK_FB is judged at half of the instantaneous
VDD_DRV.

| Figure (hold bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Residual at lock (ps) | 0.16 | 5.04 | 1.53 |
| Skew after the 50 mV droop (ps) | 9.30 | 33.63 | 4.83 |
| Skew per mV of droop (ps/mV) | 0.184 | 0.574 | 0.066 |
| Skew after the IBIAS step (ps) | 15.42 | 45.32 | 8.23 |
| Skew per percent of IBIAS (ps/%) | 0.61 | 1.17 | 0.34 |
| REF edges counted, missing, extra, runt CLK_FB edges | 34, 0, 0, 0 | 34, 0, 0, 0 | 34, 0, 0, 0 |

The runs are the hold bench on the nominal sample of commit 242cf2e
(extracted fine_line and bpd, schematic netlists for the other blocks, about
5 CPU minutes each, `make hold CORNER=...`). A positive figure means the tile
clock moves late, as a drooping tile supply slows the tile driver and a larger
IBIAS speeds the replica path more than the tile path at these codes. The
droop figure at ss_cold is three times that at tt, because the tile driver
there runs from 1.52 V with little overdrive. The 0 to 85 C drift at the
locked codes comes from the model bench (row drift): 10.0, 15.8 and 10.5 ps
at tt, ss_cold and ff_hot.

These are facts of a one-shot calibration. At ss_cold the 30 ps residual row
leaves 25 ps, which a 44 mV droop alone, or 21 % of IBIAS alone, uses up. The
datasheet turns them into the limits that a chip must keep after lock, and
background tracking, below, is the answer in the circuit.

## Background tracking

With TRACK high after lock the controller keeps the skew where the search
left it. Every N reference cycles it wakes the detector for six cycles and
lets the detector's decisions nudge the fine code. The coarse code never
moves after the search, so tracking cannot cross a coarse boundary, and a fine
code that would pass 0 or 31 stays where it is and raises TRACK_LIMIT.

A wake, counted in CLK_CTRL rising edges from the one that starts it:

| Edge | BPD_EN | Decision sampled | Accumulator |
|---|---|---|---|
| 0 | rises | | |
| 1, 2 | high | dropped, the dividers and first stage are still settling | |
| 3 to 5 | high | taken | +1 for EARLY, -1 for LATE |
| 6 | falls | taken | as above |

The accumulator keeps its count from one wake to the next. When a decision
would bring it to +4 the fine code steps up (a longer tile path), at -4 it
steps down, and the accumulator clears. The step is taken at the CLK_CTRL
rising edge like every other code change, while the lines carry only a
falling edge. So a wake of four clean decisions moves the code by one step at
most, and tracking follows a drift of at most one fine step per N cycles
(about 3.7 ps at tt). Near balance every wake sees the same side, so the
code dithers between the two codes on either side of the decision point, one
step a wake. The held skew then stays within one fine step of the detector's
decision point, which is the lock's own residual.

TRACK_INTERVAL selects N from 16, 256, 4096 and 65536 cycles (00 to 11).

### Clock power

CLK_CTRL must run between wakes to time the interval, and a flop of the
kit's library clocked at 50 MHz draws about 1.3 uA. Only a 16-stage ripple
prescaler runs on CLK_CTRL itself. Its first stage toggles on every cycle and
each later stage on the fall of the one before, so the whole chain costs
about two flops at the full rate. A wake is due when the prescaler's low
log2(N) bits are all ones, which lasts exactly one cycle in N.

Everything else (about 70 flops) runs on clocks gated by the kit's
sky130_fd_sc_hd__dlclkp_1, in two levels. The first gate is enabled during
reset, the search, override and each wake, at a due wake, and for one cycle
in 256 so that the controller reads TRACK, OVERRIDE and TRACK_INTERVAL. Only
the eight flops of the two-flop synchronisers and a second gate sit behind
it. The second gate clocks the rest and stays shut in a poll that finds the
pins as they were, so a quiet poll clocks eight flops instead of all of them.
A pin change is seen within 258 cycles while the controller tracks, and a
seen OVERRIDE keeps both gates open until it has taken over. In RTL
simulation a behavioural latch stands in for the gating cell, and synthesis
instantiates the cell (define SYNTHESIS). The prescaler's stages are the
kit's sky130_fd_sc_hd__dfrbp_1 in synthesis, each toggling through its own
Q_N and clocking the next stage from it. The low four bits are decoded
inside the prescaler, where the first stage's Q_N meets a single nor2 whose
other input holds its output low for fourteen cycles in sixteen. So no net
of that stage but Q_N switches at the full rate, and Q_N sees one small
input besides the ripple's own pins.

In the flow the clock tree is built under the second gate only, and CLK
reaches just the first gate and the prescaler's first stage. The first gate
drives the synchronisers and the second gate with no buffer, because a tree
there would delay every gated flop. Each later
stage's clock pin carries a generated clock divided by two from the stage
before, made once the tree is built, so the paths from the prescaler into
the gates and the gated flops are timed against CLK_CTRL. The longest of them
runs from the last stage through the N = 65536 decode into the first gate's
enable. The ripple takes 17.1 ns to reach that stage at the slow corner, and
the path keeps 0.39 ns of slack. The prescaler's nets
take no repair buffer, because a hold buffer on the first stage's output
alone would cost more than a microamp. The decode's output still takes one
(0.20 uW): at the fast corner the gated flops are clocked 0.71 ns after
CLK, behind both gates and two tree levels, and the decode settles 0.38 ns
after CLK.

The controller's current while tracking comes from the flow bench: the
routed netlist runs in Icarus with the kit's cell models at N = 4096, and
OpenSTA's report_power at the typical Liberty takes its activity over three
whole intervals after lock. On the routed design of this revision it gives
9.01 uW, 5.006 uA at 1.8 V, against the 5 uA budgeted, so the row
controller_current stands in the pending list.

| Part (flow bench, tt Liberty) | Power |
|---|---|
| prescaler, first stage | 3.10 uW |
| prescaler, later stages | 3.64 uW |
| gating cells | 1.34 uW |
| low-nibble decode and its hold buffer | 0.40 uW |
| gated flops, their tree and the rest | 0.52 uW |
| total | 9.01 uW |

The prescaler's share moves with placement, because a femtofarad on the
first stage's Q_N costs about 0.08 uW. Runs of this logic with another
placement density or tree root buffer have given from 4.95 to 5.12 uA.

The CLK net itself (9.2 fF of pins and wire) is charged by the clock input,
which report_power does not count for the controller. At 50 MHz it takes
0.83 uA, printed by the flow bench as clock_net_track_ua. The channel's
transistor benches drive CLK_CTRL into the cosimulated controller with no
load, so that current is in neither figure.

### Starting and stopping the clock

CLK_EN, the macro's enable of CLK_CTRL, is high while the controller has work
of its own (reset, the search, override, a wake) or while TRACK or OVERRIDE is
high. The raw pins are in the OR so that their rise restarts a stopped clock
through the clock input's enable latch, which changes its output only while
CLK_CTRL is low and so never cuts a pulse. The pins cannot clear the
controller's own request, though. A TRACK that falls while BPD_EN is high
leaves CLK_CTRL running until the wake has ended and BPD_EN is low, so the
detector is never left on with the clock stopped. With both pins low after
lock the clock is stopped and the controller is static, as after a plain
lock.

While the clock runs only because a pin has risen and the controller has not
seen it yet, the gated clock runs on every cycle, so the pin is seen within
three cycles.

### Tracking on transistors

The track bench checks tracking on the whole channel at N = 16. It locks the
planted late tile as the calibrate bench does, with TRACK raised right after
the supply ramp, waits for the first wake and then ramps VDD_DRV and VDD_FB
down by 50 mV together. The ramp starts one cycle after that wake and takes
200 ns, like the hold bench's droop. Tracking at N = 16 moves at most one
fine step per 320 ns (about 12 ps per us at tt), and the droop brings 9 ps in
200 ns, about four times faster, so the bench shows the lag and how the
following wakes remove it. The ramp ends before the next wake takes its
first decision, so every later decision sees the whole droop.

The run stops at the first wake after the fine code has stepped back against
the direction in which it followed the droop. From then on the code dithers
between two neighbours, and the residual is the largest skew over every REF
edge from the last step of following to the end, so both codes of the dither
are judged. CLK_FB is taken at half of the instantaneous VDD_DRV, and every
CLK_FB edge from reset release is counted against REF with the hold bench's
rules.

| Figure (track bench, N = 16, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Fine code at lock, at the end | 23, 22 | 19, 14 | 22, 21 |
| Fine steps after lock | 3 | 7 | 3 |
| Skew at lock (ps) | 0.10 | 4.83 | 1.58 |
| Skew after the droop, before its first step (ps) | 5.43 | 29.51 | 1.61 |
| Residual while tracking (ps) | 5.30 | 13.19 | 2.07 |
| REF edges counted, lost, extra or runt CLK_FB edges | 79, 0 | 143, 0 | 63, 0 |
| CPU time of the run (s) | 434 | 1001 | 414 |

At tt the first wake finds the tile 0.1 ps late and steps from 23 to 22
(-3.4 ps), before the droop. The droop then puts code 22 at +5.4 ps, the next
wake steps to 21 (+1.5 ps) and the one after back to 22. At ss_cold the code
walks from 18 down to 13 and back to 14, and at ff_hot, where the droop moves
the skew by only 3 ps, from 21 to 20 and back. The coarse code never moves.

Note that the dither sits later than the lock did. With the tile supply 50 mV
down, the two codes hold +1.5 and +5.3 ps at tt and +8.9 and +13.2 ps at
ss_cold, so the detector's decision point has moved later by a few ps at tt
and by about 8 ps at ss_cold. The detector judges CLK_FB against half of
VDD_FB, and the bpd bench measures its offset only at the planted tile
supply. How far the decision point moves per mV of VDD_FB is not measured
yet. The skew read while the detector is on is 0.1 to 0.2 ps later than
between wakes, which is within the run's 20 ps time step.

The runs are `make track CORNER=...` on the nominal sample, with extracted
fine_line and bpd and schematic netlists for the other blocks, on a machine
shared with other work. The same tt run took 643 CPU seconds with the ss_cold
run beside it, so the figure moves by half with the load. CI runs the bench
at tt only, for rows track_residual, track_edges and track_supply_analog.

### Supply while tracking

The supply while tracking comes from the same run. Between wakes, with the
detector off and CLK_CTRL running, VDD, VDD_FB and IBIAS draw I_between,
averaged over whole reference periods from two periods after each fall of
BPD_EN to the clock edge before the next rise. Each wake adds a charge
Q_wake, taken over whole periods from the clock edge before BPD_EN rises to
two periods after it falls, so that it holds the code update. With a wake
every N cycles the analog supply is I_between + Q_wake / (N x 20 ns). VDD_DRV
is left out, as in the supply after lock, and the controller's own current
comes from the flow's power report.

| Figure (track bench) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| I_between | 85.57 | 79.15 | 97.10 | uA |
| Q_wake | 261.8 | 169.3 | 366.8 | pC |
| Analog supply at N = 16 | 905.6 | 609.5 | 1246.2 | uA |
| Analog supply at N = 256 | 136.8 | 112.3 | 168.9 | uA |
| Analog supply at N = 4096 | 88.77 | 81.22 | 101.59 | uA |
| Analog supply at N = 65536 | 85.77 | 79.28 | 97.38 | uA |

Row track_supply_analog holds the N = 4096 figure at tt to 100 uA. At ff_hot
the same figure is 101.6 uA, over that value, because the supply after lock
is already 96.6 uA there. The specification sets the supply at tt only.

## Code override

With OVERRIDE high the controller loads CODE_IN[9:5] into COARSE and
CODE_IN[4:0] into FINE and holds BPD_EN and LOCKED low. CODE_IN passes two
registers and is loaded only when both agree, so a bus caught in mid-change
never reaches the lines, and the load lands at a CLK_CTRL rising edge like
every code change. The codes follow CODE_IN for as long as OVERRIDE is high,
which serves bring-up and the measurement of delay per code on silicon. When
OVERRIDE falls the controller starts a fresh search from mid-code with the
detector enabled, exactly as after reset release, and clears the flags. RST_N
overrides both modes.

## Model

The real-number model (model/deskew_model.sv) has the ports of the deskew
subcircuit, with the supplies and IBIAS as `real` inputs. A rising or falling
CLK_IN reaches CLK_TILE after

    input_ps + coarse_ps[COARSE] + fine_ps[FINE] + driver_near(load, VDD - VDD_DRV)

and REF after replica_ps. The tile net model (deskew_tile_net_model) adds the
net's own delay, driver_far less driver_near, on the way to CLK_FB. The
detector decides when the later of REF and CLK_FB rises: LATE if CLK_FB is
more than offset_ps behind REF, else EARLY, resolve_ps after that edge. It
rests when both are low, and BPD_EN low holds it at rest. CLK_CTRL is the
inverted CLK_IN, ctrl_ps later, gated by CLK_EN through the same latch as in
the clock input. Below 90% of the tables' VDD, or with less than 1 uA of bias,
the outputs go unknown.

The tables are one text file a corner, written by model/bench.tcl from runs
of the blocks through signoff's header and netlist of that corner, so the
extracted fine_line and bpd are in them. Five runs make them, two at a time:

| Run | Circuit | Gives |
|---|---|---|
| coarse | tile path alone (clock input, bias, DAC, coarse line, extracted fine line, driver, planted net), coarse codes 31 to 0 at fine 16, each held two cycles | coarse_ps per code |
| fine | the same, fine codes 0 to 31 at coarse 16 | fine_ps per code |
| anchor | whole channel at 16, 16 on the planted net, detector enabled | input_ps, coarse and fine at mid-code, driver, replica_ps, ctrl_ps |
| driver | tile driver into 0.5, 1.0, 1.5 and 2.0 pF nets on VDD and 100, 150 and 200 mV below | driver rows, moved so the planted row equals the anchor's |
| detector | the bpd bench's deck | offset_ps, resolve_ps |

Each coarse code is held two cycles and measured on the second, because the
VSN line settles with a time constant near 7 ns. The sweeps leave out the
replica's fine line and driver and the detector, which costs a third of the
whole channel's time per cycle, and the anchor run puts every entry back on
the whole channel at mid-code. Loads and supply drops between the driver rows
are interpolated, and outside them the model holds the nearest row and says so
once.

The model bench then runs the model with the controller's RTL in Icarus from
reset at every planted skew from -600 to +600 ps in 10 ps steps on the
nominal net. A skew inside the range that the tables give must lock within
30 ps, one outside must end with the range flag, and within 1 ps of a range
end either ending passes.

The same bench runs the model on the planted tile, and the calibrate deck on
transistors beside the table runs, and compares the CLK_IN to CLK_FB delay
over the four held cycles after LOCKED. Each side finds its own codes, so an
error in where the model locks (the detector's offset, for one) shows in
delay_error_ps.

### Tables at 0 and 85 C

Once the model has locked at the corner, the bench writes tables at 0 and
85 C around the model's codes. Three runs at each temperature make them:

| Run | Circuit | Gives |
|---|---|---|
| cold, hot | whole channel on the planted net, held at the model's locked codes | every delay at those codes, as the anchor run does at mid-code |
| cold_fine, hot_fine | tile path alone, fine codes 0 to 31 at the locked coarse code | fine_ps per code, moved onto the held run's value at the locked fine code |
| cold_driver, hot_driver | the driver run | driver rows, moved so the planted row equals the held run's driver |

The coarse codes other than the locked one are not run again and move by as
much as the locked code did, so a search at 0 C sees a consistent coarse
line. The detector keeps the corner's decision point and resolution time at
both temperatures. A bench loads both files with
load_temperature_tables(cold, hot), and set_temperature(celsius) then puts
every delay, driver row included, at its linear mix between them, for the
channel and the tile net model alike. A temperature outside the two is held
at the nearer file, with one line printed. A missing or garbled file, two
files at one temperature, or files with different supplies or driver grids
stop the simulation.

For the drift, the model holds its locked codes at 0 C and then at 85 C, and
drift_ps is the held skew at 85 C less the held skew at 0 C, both from that
one model run (skew_cold_ps and skew_hot_ps). A tile that gets later as it
warms therefore gives a positive drift. At the locked codes every delay of
these tables is the held run's, so the fine sweeps leave the figure as the
held runs give it.

### Tracking on the model

The bench runs tracking twice a corner, with the controller's RTL and
TRACK_INTERVAL at 01, so N = 256. The model has no time constant longer than
a cycle, so its figure is set by how far the ramp moves the skew in one
interval and not by N itself. On the ss_cold tables the window's figures were
the same to 1 fs with N = 16, 256 and 4096 and the ramp over 32 intervals,
and a run takes about half a CPU second at N = 256 against 8 at 4096. Each
run locks from reset on the planted net, raises TRACK, and then runs 4
intervals of N cycles at the lock's conditions, 32 of ramp, 8 to settle and
4 as the window.

| Run | Lock | Ramp |
|---|---|---|
| supply | on the corner's tables, 100 mV planted drop | VDD_DRV (and VDD_FB, which the model ignores) a further 100 mV down, to 200 mV below VDD |
| temperature | at 0 C on the tables at 0 and 85 C | 0 to 85 C |

The ramp moves every 16 cycles, 15 ns after CLK_IN rises, where no edge is in
flight. Tracking moves the fine code at most one step a wake, so it keeps up
with a skew that moves by less than one fine step (about 4 ps) an interval.
The supply ramp moves the skew at the lock codes by 19 ps at tt and 62 ps at
ss_cold (track_supply_untracked_ps), 0.6 and 1.9 ps an interval. At
N = 4096 the same ramp would take 2.6 ms against the 48 ps a millisecond that
tracking follows there, and a chip's temperature changes over seconds.

The figure of each run is the largest |skew| (CLK_FB less REF, at every
reference cycle) over the window, which starts 8 intervals after the ramp
ends. The model's decisions are clean, so at balance the fine code dithers
between two neighbours one step a wake, and the window holds both. Rows
track_model_supply and track_model_temperature hold it to 30 ps at every
corner and 15 ps at tt. The run prints one line every N cycles, which
model/lib/tracking.tcl checks and reduces to these figures:

| Figure (track_supply_ or track_temperature_) | Meaning |
|---|---|
| coarse, fine_lock, lock_skew_ps | codes and held skew after the search |
| untracked_ps | skew move of the ramp at the lock codes, from the tables, without tracking |
| fine_end, fine_low, fine_high | fine code at the end, and the lowest and highest in the window |
| steps_up, steps_down | fine steps over the whole run |
| limit | TRACK_LIMIT at the end |
| ramp_skew_ps | largest skew over the ramp and the settling |
| skew_ps | largest skew over the window, the rows' figure |

| Corner | Ramp | Skew move without tracking (ps) | Fine code at lock, in the window | Largest skew while following (ps) | Largest skew in the window (ps) |
|---|---|---|---|---|---|
| tt | supply | 18.8 | 18, 12 and 13 | 3.99 | 2.51 |
| tt | temperature | 9.8 | 19, 15 and 16 | 3.78 | 1.90 |
| ss_cold | supply | 61.9 | 19, 3 and 4 | 11.07 | 8.31 |
| ss_cold | temperature | 16.0 | 20, 15 and 16 | 9.89 | 7.97 |
| ff_hot | supply | 6.8 | 22, 19 and 20 | 3.43 | 1.91 |
| ff_hot | temperature | 11.5 | 19, 15 and 16 | 3.67 | 1.63 |

These are the model bench's runs on the nominal sample at each corner
(`make model CORNER=...`), with tables from the extracted fine_line and bpd
and the KLU solver. The same Icarus runs on the controller with two clock
gates give the same figures to 1 fs. Note that KLU moved the driver run's
rows against the default solver, by up to 8 ps at 0.5 pF, where the
calibrate, range, bpd and track benches read the same to the printed digit.
With the default solver the supply ramp at tt moved the skew by 20.0 ps
without tracking, against 18.8 ps here, and model_delay and drift did not
move. Why the driver deck alone is sensitive to the solver was not found.
No run raised TRACK_LIMIT. At ss_cold the window holds the detector's
+5.3 ps offset on top of the dither, which is why both figures there are near
8 ps. The same run shows that a further 100 mV of tile supply droop at
ss_cold walks the fine code 16 steps down, to within 3 codes of the end, so
the room that the held fine code keeps for tracking is used up by that droop
alone. At ff_hot the 0 C search ends at coarse 14, one above the corner's
lock, and tracking leaves the coarse code there, as it must.

The model's detector keeps its decision point when VDD_FB moves. On
transistors a 50 mV droop of VDD_DRV and VDD_FB moved it later by a few ps at
tt and by about 8 ps at ss_cold (section Tracking on transistors), so the
supply run on the model reads low by about that much, more for its 100 mV.
The model also has one decision point and no noise, so these runs show
neither a chain offset that the two detector states would disagree on nor a
code that chance agreement walks away. They show that the wake, the accumulator and
the fine step hold the skew through a slow drift at every corner.

The runs at 0 and 85 C cost about 2 CPU minutes a corner more than the
held runs alone did. On one pass of the tt decks with the default solver,
two at a time on a machine shared with other simulations, the held runs took 27 CPU seconds each (32
with four held cycles), the fine sweeps 75 and 73, and the driver runs 4
each, while the corner's own fine sweep took 80 there and 64 on a quiet
machine. The two tracking runs take about half a CPU second each in Icarus.

The sweep, the lock, the drift and tracking share one bench, so the tables
are built once a corner. The planted coarse DAC fault therefore reruns the
whole model bench at ss_cold.

The model does not carry the VSN line's settling, so its coarse search sees
each code settled where the transistors see it a third of a code late (F5),
and the tile clock's falling edge takes the rising edge's delay.
