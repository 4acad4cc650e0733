# Detector spread over mismatch, attempt 2 (not kept)

After attempt 1 the first stage's input pair set most of the spread, so the
pair went from 2.5 to 5 um, with the input load balance and the replica's
far-end capacitor trimmed again for the larger gates.

Run: bpd bench, nominal sample at tt, extracted bpd. The offset moved to
21.0 ps, because REF is driven through 3.2 kohm and the larger pair changes
its edge near mid-swing. The mismatch samples were not run, and the change
was not kept.
