# vco: transient stops on a time step too small

## What failed

The band sweep stopped with "Timestep too small ... trouble with node xvco.vpv" (and once at xvco.vn) whenever the maximum step was 5 ps or more with trap integration (10 ps or more with Gear). It happened in band 0 and band 15 at tt, and no setting of reltol, abstol, vntol, gmin, rshunt, itl4 or xmu cleared it in both bands. Short test runs at 2 to 4 ps passed, and no run at 1 ps ever failed.

## Cause

We did not find one in the circuit. The named nodes are the bias diodes, which barely move (vpv stays within 0.2 mV over a run), and the failure moves to another bias node when the V-to-I is removed. Newton fails even at a 1e-23 s step, which points at the BSIM-CMG model evaluation rather than at the circuit's dynamics. The charge tolerance had to come down to 1e-16 (chgtol) as well, or the first nanosecond already failed.

## Fix

The sweep runs each band at a 2 ps maximum step and, only when that run stops on a time step too small, runs the band again at 1 ps. In the bench runs at tt, ss, ff and ss_wire2 no band needed the second run. Any other failure, or a failure at 1 ps, stops the bench. A 1 ps step throughout would have doubled the sweep's CPU time. Decks that put this cell in a larger circuit should use a 1 ps maximum step, or show that 2 ps agrees with it, as the loop document does for the transistor loop.
