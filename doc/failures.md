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
Fix: low-Vt first inverters on both sides (NMOS 2/0.15, PMOS 5.5/0.35), whose
thresholds stay within 45 mV of their own mid-swing at every corner. The
offset was -23.4 ps at ss_cold with this fix. Once the replica's far-end
capacitor was trimmed for the detector's measured input (15.6 fF instead of
the 10 fF first assumed) it became -28.1 ps (bpd bench, ss_cold), still over
the 15 ps of the detector's own stretch row, and the residual at ss_cold is
28.3 ps against its 30 ps limit (calibrate bench, ss_cold).

## Fine half range short of the coarse step at ff_hot
Cause: the coarse step at ff_hot came out at 45 ps, 1.35 times the typical
one, against about 1.2 times in the budget, while the starved fine step stayed
near 3.1 ps. Fifteen fine steps covered only 0.96 of the largest coarse step
(range bench, ff_hot).
Fix: the fine limiters were narrowed from 4 to 3.3 um and the unit varactors
widened from 0.42 to 0.5 um, so the fine step is 3.6 to 4.4 ps over the
corners and fine_half_to_coarse is 1.16 at ff_hot (fine and range benches). The cause of the larger coarse spread at ff_hot is not found yet.

## Two mismatch samples beyond the correction range
Cause: the two paths' delays rest on small starving mirrors. The DAC's
diode and units are W = 0.42, L = 0.5 PMOS in weak inversion, and the coarse
line's heads, feet and the VSP copy are single W = 1, L = 1 devices, so one
path's starving current differs from the other's by several percent. That
moves a 3 ns path by hundreds of picoseconds: the uncalibrated skew of the
eight samples at tt spread from -668 to +370 ps against +70 ps for the
nominal sample, and samples 5 and 6 (-505 and -668 ps) ended at codes 31/31
with the range flag set (calibrate bench, tt, mismatch run, schematic).
Fix: not made yet. The estimate says the VSP chain and the DAC's reference
ratio dominate. Both need about sixteen times the gate area, or strong
inversion at a higher current, to bring the path mismatch under 80 ps at one
sigma, and the DAC's gate line must still settle within the reset time. The
row stays open in the pending list.
