# Model against the settling run: a millivolt at the start

## What was seen

The first comparison of the model's preset run with the transistor settling run at tt gave agree_phase_pct = 30.3
(settle_phase_ns 92 in the model against 132 on transistors), while agree_freq_pct was 2.1. The vctrl of the two
runs matched within a millivolt cycle by cycle, but the phase overshoot after the 200 ps step peaked at 15.7 ps in
the model and 24.1 ps on transistors, and the phase settling time is the last cycle more than 10 ps from the static
phase, so it moved by ten cycles.

## Cause

Two differences in the start, not in the loop. The model took its chosen band from the nine points of the band-fit
sweep, interpolated linearly, and that curve reaches 4.0 GHz at 0.3671 V, while the settling run's oscillator is the
quadratic fit of the same points, which gives the preset 0.3679 V. The model therefore started 0.8 mV above its own
lock voltage, a frequency error of 0.08% (3.2 ps a cycle) that ate into the overshoot. Also, the transistor run's
detector saw 213.7 ps at its first edge pair, not 200 ps, because refbuf delays the reference by about 16 ps.

## Fix

The loop bench now gives the model the settling run's own quadratic fit on a 10 mV grid for the chosen band, and
starts it from the phase error that the transistor run's detector saw at its first pair. Replayed on the same tt
records, agree_phase_pct fell to 9.1 and agree_freq_pct stayed at 2.0.
