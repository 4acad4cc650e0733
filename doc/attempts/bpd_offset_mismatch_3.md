# Detector spread over mismatch, attempt 3 (not kept)

Attempt 1 with the first stage's tail from 4 to 8 um and its loads from 2 to
4 um, to make the first stage's delay depend less on its tail current.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean plus and
minus 3 sigma -24.6 to +14.1 ps, sigma 6.5 ps, wider than attempt 1, so the
change was not kept. The device on the divider side still costs 3.9 ps per
10 mV, which points at the first stage's delay following its tail current,
but that is not proven.
