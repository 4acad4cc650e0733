# Detector spread over mismatch, attempt 8 (not kept)

Attempt 7 with XRFB at 19.52 um, to bring the mean back to zero.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean -4.5 ps,
sigma 6.3 ps, mean plus and minus 3 sigma -23.4 to +14.3 ps against 15 ps.
Offset of the nominal sample -3.9 ps at tt, resolve time 1.14 ns. The nominal
sample was not run at ss_cold and ff_hot with this design. XRFB again moved
the decision point by more than the two earlier points predicted, so the mean
is still off. Even centred, 3 sigma of 6.3 ps is 18.8 ps against 15 ps. Not
kept. Attempt 5 stays the design kept and the row's best figure.

## Why the row stays out of reach with this detector

The row needs mean plus and minus 3 sigma within 15 ps, so sigma must be
5 ps or less with the mean at zero. The kit draws only a threshold shift per
device, with sigma of 5.46 mV um for nfet_01v8_lvt and 5.86 mV um for
pfet_01v8 over the square root of the gate area, and 3.36 mV um for
nfet_01v8 times a length and width factor of about 1.6 at L = 0.15 um. We
offset every gate of the extracted detector by 10 mV in turn (tt, real REF
and CLK_FB edges, the two inputs 70 ps apart) and weighted each change of the
REF path less the FB path by that device's sigma. This deck's per-sample
figure follows the bench within 1.3 ps rms (attempt 4), and the root sum of
squares is the sigma to expect:

| Detector | Expected sigma | Measured sigma (30 samples) |
|---|---|---|
| attempt 1 with the new replica (attempt 4) | 7.3 ps | 7.4 ps |
| attempt 5 | 6.2 ps | 7.0 ps |
| attempt 6 | 6.1 ps | 7.0 ps |
| attempts 7 and 8 (second stage at 1.4 and 2.8 um) | about 5.8 ps (at 1.5 and 3 um) | 6.2 and 6.3 ps |
| attempt 4 with the input pair at 5 by 0.15 um | 8.7 ps | not run |
| attempt 5 with the second stage's pair at L = 0.3 um | 6.6 ps | not run |
| attempt 5 with the first stage's loads at 1 um | 10.4 ps | not run |

At the edges' slopes (7.4 mV/ps on REF and 4.3 mV/ps on CLK_FB at the
crossing, tt), the threshold offset of the input pairs alone is 2.4 ps at
L = 0.3 um. Of attempt 5's 6.2 ps, the input pairs give 4.2 ps (the
divider-side devices 2.8 and 2.4 ps, the input devices 1.8 and 1.1 ps), the
second stage's pair and loads 3.4 ps and the third stage's mirror and pair
about 2 ps. Each of these grows as the first stage slows, so a wider pair,
longer second-stage devices and narrower first-stage loads all made it worse,
and the pair at L = 0.4 um gained only 0.1 ps over 0.3 um. The first stage's
output nodes carry 11 to 12 fF of the drawn single row's wiring against about
5 fF of the second stage's gates, so there is no speed to trade for area at
the present current.

With an ideal current source in place of the tail (attempt 1's detector, old
replica) both devices of a pair cost the same 2.7 ps per 10 mV, so a
current-source tail would remove the divider-side excess. At 1.62 V, though,
the pair's source sits within 0.1 V of ground. A short tail mirror at 0.15 V
of overdrive would spread its current by about 13% (an estimate from the
kit's threshold spread, not simulated), which costs more than it saves.

Attempts 7 and 8 took the second stage as far as the enabled current allows
and brought the measured sigma to 6.2 ps, still well above 5 ps. Closing the
row therefore needs a different front end rather than other sizes: more
current in the first stage than the 2.8 mA that the detector may draw, or a
compact layout that takes most of the wiring off the first two stages' nodes.
Neither was tried here.
