# Detector spread over mismatch, attempt 1 (kept)

The drawn detector's latch NMOS went from 2 to 4 um, the restoring
inverter's NMOS from 2 to 4 um and the NOR pull-ups from 4 to 6 um, so the
wiring on Q, QB, REFB and SETB slows the latch less. Offsetting one gate at a
time by 10 mV in the extracted netlist had shown each latch NMOS at about
1.3 ps and the restoring inverter's NMOS and the NOR pull-up at about 1 ps
each, against a row of -23.0 to +30.4 ps before.

Run: bpd bench, 30 fixed-seed samples at tt, extracted bpd. Mean plus and
minus 3 sigma -12.1 to +19.0 ps, sigma 5.2 ps, against 15 ps. Offsets of the
nominal sample 3.9, 10.7 and 4.3 ps at tt, ss_cold and ff_hot. Kept, and this
is the row's best figure.
