# Detector spread over mismatch, attempt 5 (kept)

The offset-one-gate analysis of attempt 4 shows the device on the divider
side of each input pair at about twice the time per mV of the device on the
input (4.4 against 2.6 ps per 10 mV on the FB side). The first stage's tail is
a triode device, so before the edge the divider-side device alone sets the
stage's current and the level that its output starts from. An ideal current
source in place of the tail brings both devices to the same 2.7 ps per
10 mV, but at 1.62 V the pair's source sits within 0.1 V of ground, which
leaves no room for a real one. Instead, the pair went from L = 0.15 to 0.3 um
at W = 2.5 um, which halves its threshold variance and lowers the excess of
the divider-side device, and the first stage's loads from 2 to 1.5 um, which
gives the second stage a larger swing to resolve. The expected sigma from
the offset-one-gate analysis fell from 7.3 to 6.2 ps. XRFB went to 19.4 um to
re-centre. The layout script now takes a gate length other than 0.15 um.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean -0.7 ps,
sigma 7.0 ps, mean plus and minus 3 sigma -21.8 to +20.4 ps against 15 ps.
Offsets of the nominal sample 0.27, 6.13 and 0.12 ps at tt, ss_cold and
ff_hot, resolve times 1.13, 2.50 and 0.79 ns. Kept, and this is the row's best
figure with the new replica. At the nine crossings the offset stays within
-5.6 to +12.4 ps (ss_cold_rc_low).
