# Noise budget: a held inverter chain multiplies its own noise

## What failed

The first estimate of the reference buffer's edge jitter held the cell's input at the DC level that put its output at VDD/2 and took the output noise there. In that first try (at tt, ref loaded by its wire alone) the density at ref was 4.6 µV/√Hz flat to about 300 MHz and 0.12 V rms from 1 MHz to 1 THz, which over the 57 V/ns edge of ref made 2.1 ps for one edge. That is four times the budget of the divider and detector together, for a cell of two inverters.

## Cause

At the DC switching point both inverters sit at full small-signal gain, so the first stage's noise reaches the output multiplied by the second stage's gain of several tens, and the bandwidth that goes with it is the gain-limited one. A real edge passes through that high-gain region in a few picoseconds and never sees that gain at low frequency.

## Fix

Every stage is held on its own. The node that drives a stage is held by a voltage source by its hierarchical name (for example `xrefbuf.ref_mid`), which also takes the earlier stages' noise out, and its output noise is taken over its own bandwidth: the white level times π/2 times the -3 dB frequency. The two refbuf stages now give 7.6 and 5.8 mV rms and 0.11 and 0.10 ps at tt. Above the pole the density keeps falling at only 10 dB a decade, because the device noise model grows with frequency there, so the tail beyond the stage's own speed is left out.
