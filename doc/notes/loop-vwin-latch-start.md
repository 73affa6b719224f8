# Loop: the settling run stopped at its start with vwin on vctrl

## What failed

In the clean-clone sign-off run at commit 59263a8, bench loop stopped at tt and at ss in its settling run, with "Timestep too small ... trouble with node ref_in" 41 ps (tt) and 6.06 ns (ss) into the run. No loop row had a value at either corner. The same deck had run at tt with vwin at its earlier thresholds and without vpreset.

## Cause

The deck gave no starting state to vwin's two set-reset latches, so the operating point left each on its balanced point. Each latch resolves in its first tens of picoseconds, and at tt and ss that came at a moment when the step control near the reference edge could not follow it. The deck is that sensitive elsewhere too: a copy of the tt deck without vpreset stopped at 6.05 ns in the same way.

## Fix

The settling and ten-cycle decks set both latches with their outputs low (hi_qb and lo_qb at VDD), as vctrl starts inside the window. With that the tt deck ran its first 100 ns and the ss deck its first 30 ns (trap, runs outside sign-off on the decks of that run). The settling run also falls back to gear after a time step too small, and says so on stderr.
