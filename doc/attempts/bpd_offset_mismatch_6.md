# Detector spread over mismatch, attempt 6 (not kept)

Attempt 5 with the input pair at L = 0.4 um, for a further 25% less threshold
variance, and XRFB at 19.55 um. The expected sigma from the offset-one-gate
analysis fell only from 6.2 to 6.1 ps, because the longer pair slows the first
stage and the second stage's offset then costs more time.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean -5.6 ps,
sigma 7.0 ps, mean plus and minus 3 sigma -26.7 to +15.6 ps against 15 ps.
Offset of the nominal sample -4.8 ps at tt, resolve time 1.11 ns. The nominal
sample was not run at ss_cold and ff_hot with this design. XRFB missed the
centre by 5 ps because it was set from a stage-timing deck, not the bench. Not
kept. Attempt 5 is the design kept.
