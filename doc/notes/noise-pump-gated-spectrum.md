# Noise budget: the pump's gated noise taken as white

## What was wrong

The pump passes current to the filter only during the detector's reset overlap (74 ps of the 4 ns reference period at tt, 1.85%). The budget scaled the pump's stationary current noise, taken from `.noise` with up and dn both on, by that share. This is exact only for noise that is white far beyond the inverse of the window, about 13 GHz here. The sweep went to 1 GHz only.

## Cause

Gating by a window of share D folds the stationary density S from every harmonic of the reference into the band, each with the weight |c_m|² = (D sinc(m·D))², which sum to D. The pump's density is not white that far. Swept on to 100 GHz at tt, it falls by 1.0 dB from 100 MHz to 1 GHz, 2.6 dB by 3.2 GHz and 6.6 dB by 10 GHz, because the pump's own capacitances shunt its devices' noise.

## Fix

The pump deck sweeps to 100 GHz, and the gated density is the sum over m of |c_m|² S(|f − m·fref|), with the harmonics beyond the sweep at the last swept density and the weight that is left of D. At tt the gated density in the band is 52% of D times the stationary density, and the pump's line fell from 0.64 to 0.46 ps. At ss (D = 2.44%) it is 37%, and the line fell from 1.17 to 0.69 ps (working tree on top of bc36e0e, model estimate). The unit tests check the folding on a white density (exactly D), on a density far below the reference (D², as for flicker) and on a single pole against a direct sum over half a million harmonics.
