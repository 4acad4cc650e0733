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
other blocks (design at commit CROSSED_COMMIT).

| Block | Bench, figure | ss_hot_low | ff_hot_low | ff_cold_high | sf_typ | fs_typ | sf_cold_low | fs_cold_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| bpd | bpd, offset_ps | -1.6 | 1.9 | 10.4 | 13.9 | -1.6 | -0.1 | -0.8 | 13.2 | 0.1 |
| bpd | bpd, resolve_ps | 2295 | 1699 | 1199 | 1570 | 1465 | 2606 | 2133 | 3283 | 1077 |
| bpd | bpd, ref_shift_ps | -0.74 | -0.53 | -0.51 | -0.88 | -0.48 | -0.95 | -0.47 | -0.60 | -0.10 |
| fine_line | fine, max_step_ps | 4.35 | 3.44 | 3.82 | 4.17 | 3.70 | 4.26 | 3.78 | 4.16 | 3.47 |
| fine_line | fine, min_step_ps | 4.07 | 3.23 | 3.66 | 3.83 | 3.51 | 3.93 | 3.53 | 3.80 | 3.26 |
| coarse_dac, coarse_line | range, earlier_ps | 380 | 353 | 421 | 418 | 399 | 407 | 389 | 409 | 401 |
| coarse_dac, coarse_line | range, later_ps | 450 | 423 | 518 | 515 | 483 | 504 | 478 | 507 | 481 |
| coarse_dac, coarse_line | range, largest_coarse_step_ps | 31.0 | 29.3 | 35.2 | 35.7 | 33.5 | 34.1 | 32.5 | 34.9 | 33.8 |
| coarse_dac, coarse_line | range, fine_half_to_coarse | 1.79 | 1.55 | 1.53 | 1.66 | 1.53 | 1.80 | 1.62 | 1.68 | 1.35 |
| coarse_dac, coarse_line | range, nominal_skew_ps | 6.0 | 21.2 | -2.0 | 1.4 | 5.2 | -5.1 | -0.5 | -11.6 | 51.2 |
| both paths | paths, path_skew_ps | 6.2 | 21.1 | -2.2 | 1.4 | 5.0 | -4.6 | -0.6 | -11.5 | 51.1 |

At ss_cold_rc_low one step of the detector's bisection, 0.1 ps from its
decision point, did not resolve within the bench's 7 ns window, so that run is
void and its offset (13.2 ps) is the one printed before the failed step.

## Whole channel

The calibrate bench was run at the crossing with the least range margin and
at the two with the largest detector offset (nominal sample, extracted
fine_line and bpd).

| Crossing | Why | locked | residual_ps | uncal_ps | lock_cycles | codes |
|---|---|---|---|---|---|---|
| ss_hot_low | least earlier range against the planted skew | 1 | 1.6 | 105.1 | 17 | 10/21 |
| sf_typ | largest detector offset | 1 | 14.1 | 81.3 | 17 | 12/23 |
| ss_cold_rc_low | second largest detector offset | 1 | 12.9 | 78.4 | 17 | 12/23 |

## What failed

- nominal_skew at ff_hot_rc_high is 51.2 ps against the 30 ps of its row. The
  replica's net uses an li resistor, whose temperature coefficient and
  resistance corner are far smaller than those of the tile net's narrow met3,
  so REF runs early when the tile net is hot and resistive. The loop corrects
  it, and it uses 51 ps of the 401 ps earlier range there. A metal resistor of
  3.2 kohm is several mm long, so the fix is not made and the case stays in
  the pending list.
- The detector's offset rises to 13.9 ps at sf_typ and 13.2 ps at
  ss_cold_rc_low as drawn, inside its 15 ps row but with little margin, and
  the void run at ss_cold_rc_low is listed.

Every other figure holds its row at every crossing. The earlier range is at
least 353 ps, against a planted skew of 105 ps at ss_hot_low plus 3 sigma of
path mismatch (142 ps) plus one coarse step (31 ps), 278 ps in all.
