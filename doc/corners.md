# Crossed corners

The three sign-off corners are the slow and fast extremes of the kit's
inverters (ss at 1.62 V and 0 C, ff at 1.98 V and 85 C) and typical. The
specification allows any process, supply and temperature in between, and
either passives corner, so the shortest bench of each block was run once at
nine crossings. They are defined in corners/crossed.toml, which includes
signoff/deskew.toml, so CI never runs them:

    signoff sim corners/crossed.toml bpd fine paths range --corner NAME --samples 0

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ff_cold_high | ff | 1.98 V | 0 C | typical |
| sf_typ | sf | 1.8 V | 27 C | typical |
| fs_typ | fs | 1.8 V | 27 C | typical |
| sf_cold_low | sf | 1.62 V | 0 C | typical |
| fs_cold_low | fs | 1.62 V | 0 C | typical |
| ss_cold_rc_low | ss | 1.62 V | 0 C | res and cap low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | res and cap high |

VDD_DRV is 100 mV below VDD at every crossing, as at the sign-off corners.

## Block benches

One run each, nominal sample, extracted fine_line and bpd, schematic for the
other blocks. The detector rows come from commit 242cf2e, the design of the
CI run in the README. The fine_line rows come from commit 1e52148. The range
and paths rows come from the met1 replica at 1/6 and the coarse path with
steering windows (commit 8e092cc), with the earlier detector and before the
replica's far capacitor was reduced by the redrawn detector's larger input.
The two together moved nominal_skew by 1.6 to 4.8 ps where it was run again.
The range rows at ss_cold_rc_low and ff_hot_rc_high were run again on 242cf2e
and are given as the second figure.

| Block | Bench, figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typ | fs_typ | sf_cold_low | fs_cold_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| bpd | bpd, offset_ps | -2.2 | -3.3 | 2.2 | 3.3 | -4.9 | 0.2 | -4.9 | 11.9 | -6.5 |
| bpd | bpd, resolve_ps | 1435 | 990 | 733 | 1094 | 915 | 1755 | 1352 | 2170 | 734 |
| bpd | bpd, ref_shift_ps | -0.32 | -0.33 | -0.23 | -0.27 | -0.24 | -0.25 | -0.19 | -0.18 | -0.26 |
| fine_line | fine, max_step_ps | 4.35 | 3.44 | 3.82 | 4.17 | 3.70 | 4.26 | 3.78 | 4.16 | 3.47 |
| fine_line | fine, min_step_ps | 4.07 | 3.23 | 3.66 | 3.83 | 3.51 | 3.93 | 3.53 | 3.80 | 3.26 |
| coarse_dac, coarse_line | range, earlier_ps | 335 | 310 | 370 | 362 | 356 | 353 | 343 | 358, 358 | 355, 355 |
| coarse_dac, coarse_line | range, later_ps | 389 | 363 | 442 | 441 | 421 | 434 | 412 | 433 | 415 |
| coarse_dac, coarse_line | range, largest_coarse_step_ps | 29.3 | 28.3 | 32.5 | 32.5 | 31.8 | 30.7 | 30.5 | 31.7 | 32.8 |
| coarse_dac, coarse_line | range, fine_half_to_coarse | 1.95 | 1.64 | 1.68 | 1.83 | 1.62 | 2.01 | 1.73 | 1.85 | 1.41 |
| coarse_dac, coarse_line | range, nominal_skew_ps | 0.9 | 3.6 | -2.8 | 2.0 | 2.7 | 2.0 | 3.0 | -5.5, -3.8 | 13.6, 18.4 |
| both paths | paths, path_skew_ps | 0.8 | 3.5 | -3.1 | 1.9 | 2.6 | 2.2 | 2.6 | -5.6 | 12.9 |

## Whole channel

The calibrate bench was run at the two crossings with the least earlier range
against their planted skew and at the one with the largest detector offset,
on commit 242cf2e, the design of the CI run in the README (nominal sample,
extracted fine_line and bpd, schematic for the other blocks). The earlier
runs at these crossings, on the li replica and the earlier detector, are in
the history of this file.

| Crossing | Why | locked | residual_ps | uncal_ps | lock_cycles | codes | idd_locked_ua |
|---|---|---|---|---|---|---|---|
| ss_hot_low | least earlier range against the planted skew | 1 | 2.6 | 103.1 | 18 | 9/21 | 79.5 |
| ff_hot_low | least earlier range | 1 | 2.3 | 89.7 | 16 | 10/20 | 82.1 |
| ss_cold_rc_low | largest detector offset (11.9 ps) | 1 | 14.7 | 86.2 | 13 | 12/19 | 77.1 |

## What failed

- The earlier detector's offset was 16.2 ps at ss_cold_rc_low against the
  15 ps of bpd_offset, and 14.9 ps at sf_typ. The channel still locked at
  both, with a residual of 16.8 and 14.1 ps against 30 ps. The present
  detector, with a longer input pair, narrower first-stage loads and its
  decision point re-centred at tt, is at 11.9 ps at ss_cold_rc_low and within
  6.5 ps at every other crossing (commit 242cf2e), and the channel locks at
  ss_cold_rc_low with a residual of 14.7 ps.
- Before the replica net was moved to met1 at 1/6, nominal_skew at
  ff_hot_rc_high was 51.2 ps against the 30 ps of its row, because the li
  resistor follows neither the temperature nor the res corner of the tile
  net's met3. It is now 18.4 ps there on commit 242cf2e (see "Design of the
  deskew channel", section "Replica net").

Every other figure holds its row at every crossing. The earlier range is at
least 310 ps (ff_hot_low), against a planted skew of 89.7 ps there plus
3 sigma of path mismatch (154 ps at tt) plus one coarse step (28.3 ps), 272 ps
in all. At ss_hot_low it is 335 ps against 103.1 + 154 + 29.3 = 286 ps. The
steering windows took about 10% of the range (353 ps at ff_hot_low before),
so ff_hot_low is now the crossing with the least margin.
