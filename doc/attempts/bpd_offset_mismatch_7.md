# Detector spread over mismatch, attempt 7 (not kept)

Attempt 5 with the second stage's tails from 1 to 1.4 um and its loads from 2
to 2.8 um, so the second stage runs faster at the same swing and its own
offset, and the first stage's, cost less time. The offset-one-gate analysis
of attempt 6 gave an expected sigma of 5.8 ps with 1.5 and 3 um, against
6.2 ps for attempt 5. 1.4 and 2.8 um keep the enabled current below attempt
1's, 2.79 against 2.82 mA from VDD with both inputs high (tt). XRFB went to
19.85 um.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean -7.5 ps,
sigma 6.2 ps, mean plus and minus 3 sigma -26.1 to +11.2 ps against 15 ps.
Offset of the nominal sample -6.4 ps at tt, resolve time 1.11 ns. The nominal
sample was not run at ss_cold and ff_hot with this design. The spread is the
smallest so far, but XRFB moved the decision point by 22 ps per um here
against 8 ps per um in attempts 4 and 5, so the mean missed zero. Not kept.
