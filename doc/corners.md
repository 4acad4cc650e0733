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
other blocks. The detector rows come from the detector with the input pair at
L = 0.3 um and the replica at 1/6 in met1 (attempt 5 of its spread row),
the others from commit 1e52148, with the earlier detector and the replica at
1/16 in li.

| Block | Bench, figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typ | fs_typ | sf_cold_low | fs_cold_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| bpd | bpd, offset_ps | -1.5 | -2.5 | 2.7 | 4.0 | -4.1 | 0.9 | -4.3 | 12.4 | -5.6 |
| bpd | bpd, resolve_ps | 1773 | 1148 | 837 | 1414 | 1048 | 2272 | 1547 | 2512 | 815 |
| bpd | bpd, ref_shift_ps | -0.32 | -0.32 | -0.23 | -0.27 | -0.24 | -0.25 | -0.19 | -0.18 | -0.24 |
| fine_line | fine, max_step_ps | 4.35 | 3.44 | 3.82 | 4.17 | 3.70 | 4.26 | 3.78 | 4.16 | 3.47 |
| fine_line | fine, min_step_ps | 4.07 | 3.23 | 3.66 | 3.83 | 3.51 | 3.93 | 3.53 | 3.80 | 3.26 |
| coarse_dac, coarse_line | range, earlier_ps | 380 | 353 | 421 | 418 | 399 | 407 | 389 | 409 | 401 |
| coarse_dac, coarse_line | range, later_ps | 450 | 423 | 518 | 515 | 483 | 504 | 478 | 507 | 481 |
| coarse_dac, coarse_line | range, largest_coarse_step_ps | 31.0 | 29.3 | 35.2 | 35.7 | 33.5 | 34.1 | 32.5 | 34.9 | 33.8 |
| coarse_dac, coarse_line | range, fine_half_to_coarse | 1.79 | 1.55 | 1.53 | 1.66 | 1.53 | 1.80 | 1.62 | 1.68 | 1.35 |
| coarse_dac, coarse_line | range, nominal_skew_ps | 6.0 | 21.2 | -2.0 | 1.4 | 5.2 | -5.1 | -0.5 | -11.6 | 51.2 |
| both paths | paths, path_skew_ps | 6.2 | 21.1 | -2.2 | 1.4 | 5.0 | -4.6 | -0.6 | -11.5 | 51.1 |

## Whole channel

The calibrate bench was run at the crossing with the least range margin and
at the two with the largest detector offset (nominal sample, extracted
fine_line and bpd, commit 1e52148 with the earlier detector and replica). It
was not run again with the present detector.

| Crossing | Why | locked | residual_ps | uncal_ps | lock_cycles | codes |
|---|---|---|---|---|---|---|
| ss_hot_low | least earlier range against the planted skew | 1 | 1.6 | 105.1 | 17 | 10/21 |
| ss_cold_rc_low | largest detector offset | 1 | 16.8 | 78.3 | 11 | 13/18 |
| sf_typ | second largest detector offset | 1 | 14.1 | 81.3 | 17 | 12/23 |

## What failed

- nominal_skew at ff_hot_rc_high is 51.2 ps against the 30 ps of its row. The
  replica's net uses an li resistor, whose temperature coefficient and
  resistance corner are far smaller than those of the tile net's narrow met3,
  so REF runs early when the tile net is hot and resistive. The loop corrects
  it, and it uses 51 ps of the 401 ps earlier range there. A metal resistor of
  3.2 kohm is several mm long, so the fix is not made and the case stays in
  the pending list.
- The earlier detector's offset was 16.2 ps at ss_cold_rc_low against the
  15 ps of bpd_offset, and 14.9 ps at sf_typ. The channel still locked at
  both, with a residual of 16.8 and 14.1 ps against 30 ps. The present
  detector, with a longer input pair, narrower first-stage loads and its
  decision point re-centred at tt, is at 12.4 ps at
  ss_cold_rc_low and within 5.6 ps at every other crossing.

Every other figure holds its row at every crossing. The earlier range is at
least 353 ps, against a planted skew of 105 ps at ss_hot_low plus 3 sigma of
path mismatch (142 ps) plus one coarse step (31 ps), 278 ps in all.
