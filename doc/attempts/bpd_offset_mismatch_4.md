# Detector spread over mismatch, attempt 4 (not kept)

Attempt 1 against the replica at 1/6 with its met1 net, with the FB divider's
lower resistor (XRFB) from 19.6 to 19.95 um so that the nominal decision point
sits at zero. Nothing else changed, so this run shows where the mean goes and
what the spread is with the new REF edge.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean 1.2 ps,
sigma 7.4 ps, mean plus and minus 3 sigma -21.0 to +23.5 ps against 15 ps.
Offset of the nominal sample 0.17 ps at tt. The nominal sample was not run at
ss_cold and ff_hot with this design.

The mean moved as planned, about 8 ps per um of XRFB at tt, but the spread is
worse than attempt 1's 5.2 ps. The same extracted netlist run through a deck
that times each stage's crossing with the edges 70 ps apart gives 7.1 ps,
and its per-sample figure follows the bench's within 1.3 ps rms (correlation
0.98). Offsetting one gate at a time by 10 mV and weighting each by the kit's
threshold spread for its size gives an expected sigma of about 7.3 ps for
this detector, with the four input devices at 3.9, 3.4, 2.4 and 1.4 ps. So
attempt 1's 5.2 ps was a favourable draw: the kit's mismatch is drawn per
instance in the order of the extracted netlist, and a redrawn layout deals
the same 30 seeds to other devices. Not kept.
