# Design of the deskew channel

## How the channel works

The channel delays the 50 MHz reference twice. The tile path runs through a
coarse and a fine delay line into the tile driver, which drives the compute
tile's clock net. The replica path is the same coarse and fine line held at
mid-code (16, 16), followed by a replica of the tile driver with a 1/16 copy of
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
| bias | Ten-finger NMOS diode on IBIAS (2 uA from the bench) driving the VBN line. |
| coarse_dac | PMOS unit sources of 44 nA, mirrored from a 2 uA reference into a 45-finger diode. A 100-unit offset plus the 31 code units are steered either into the VSN diode or into an identical dump diode, so the supply current does not change with code. A quarter-scale copy makes VSP. Code 31 gives the least current and the longest delay. |
| coarse_line | Three current-starved inverters, both edges starved (NMOS foot on VSN, PMOS head on VSP), each restored by a plain inverter. |
| fine_line | Two inverters loaded by binary-weighted unit NMOS varactors (31 per stage), whose channels are driven by the inverted code bit. The loaded stages are starved from a local fixed copy of the bias, so the fine step goes as C V / I like the coarse step and follows it over corners. |
| tile_driver | Four tapered inverters on VDD_DRV (NMOS 1, 6.72, 18 and 48 um). |
| replica_driver | The tile driver's first stage at full size with the same load (the 1/16 second stage plus dummy gates), the later stages at 1/16, and a 3.2 kohm, 62.5 fF pi section. The far-end capacitor is reduced by the detector's input and the REF wiring. |
| bpd | Low-Vt first inverters, each on its own input's rail (VDD_FB on the tile side, VDD on the REF side), NOR gates with the enable, a NAND racing latch and Schmitt output inverters. |

## Why the fine line is starved

With a plain inverter chain the fine step shrinks at the fast corner (ff, 1.98 V,
85 C) while the coarse step, set by a fixed bias current, grows. Fifteen fine
steps then no longer cover one coarse step there, and a search that freezes
the coarse code on the wrong side of the tile edge ends in a range flag. We
starve the loaded fine stages from a fixed copy of IBIAS instead, so that both
steps scale as C V / I. The range bench prints the ratio as fine_half_to_coarse
at every corner.

## Known limits of this cut

The detector's decision point moves with the edge rate of CLK_FB. The planted
CLK_FB edge is slower than REF and rides on a supply 100 mV lower, so at the
slow corner the tile-side first inverter is about 20 ps slower than the REF
side, and the channel locks with the tile 28 ps early (calibrate bench,
ss_cold). The bpd bench prints the decision point as offset_ps at every
corner.

The two paths also share no devices, and their small starving mirrors
mismatch. In the mismatch run at tt the uncalibrated skew spreads over several
hundred picoseconds, and two of eight samples end beyond the correction range.
Closing that is the next step for the schematic.
