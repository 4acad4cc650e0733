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

The bench is kept out of CI, because one run takes 7 to 10 CPU minutes. Its
entry is in benches/long.toml, which includes signoff/deskew.toml, and
`make reset_after_lock CORNER=ss_cold` runs it at one corner on the nominal
sample.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reset asserted after the CLK_IN rising edge (ns) | 3.00 | 3.00 | 3.00 |
| RST_N low (ns) | 40.0 | 40.0 | 40.0 |
| Codes before the reset (coarse, fine) | 12, 22 | 10, 19 | 13, 21 |
| Codes loaded under reset, after the CLK_IN rising edge (ns) | 16, 16 at 10.29 | 16, 16 at 10.41 | 16, 16 at 10.22 |
| REF edges counted, reset to fourth held cycle after relock | 22 | 21 | 20 |
| Whole CLK_FB edges | 22 | 21 | 20 |
| Missing, extra, runt edges | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Largest skew in the window (ps) | 78.0 | 140.4 | 66.9 |
| Lock cycles from power-up | 16 | 15 | 14 |
| Relock cycles after release | 15 | 14 | 13 |
| Residual before the reset (ps) | 6.7 | 13.4 | 7.2 |
| Residual after the relock (ps) | 6.7 | 13.3 | 7.1 |
| Codes after the relock (coarse, fine) | 12, 22 | 10, 19 | 13, 21 |

All three runs are the reset_after_lock bench on the nominal sample, with
extracted fine_line and bpd and schematic netlists for the other blocks.

The edges of the cycle that the reset came in were still in the lines when
RST_N fell: REF crossed VDD/2 1.0, 1.7 and 0.6 ns later (tt, ss_cold, ff_hot).
Their CLK_FB edge left with the locked codes and came 6.0, 12.7 and 5.7 ps
after REF, as in the held cycles before. The codes loaded 0.26, 0.35 and
0.20 ns after CLK_IN fell. The largest skew in the window is the uncalibrated
skew at mid-code, which the edges after the load carry until the search moves
the codes.

The channel found the same codes as at power-up, in as many CLK_CTRL cycles
(16 at tt, 15 at ss_cold, 14 at ff_hot). Relock cycles are counted on CLK_IN
like lock cycles, and they read one less only because this release came 7 ns
before a CLK_CTRL rising edge where the power-up release came 16 ns before
one, so one CLK_IN edge fewer falls between release and lock. The mismatch
samples were not run.
