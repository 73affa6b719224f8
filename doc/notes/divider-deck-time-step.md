# divider deck: time step too small at ff

## What failed

When bench divide_ratio was lengthened from 5 to 9 ns and given the 100 Mohm shunt, its ff run stopped at 4.10 ns with "Timestep too small ... trouble with node buf" at a 3 ps maximum step, and the ratio's measurement failed. The 5 ns deck with the 1 Gohm shunt had passed at ff at the same step.

## Cause

We did not find one in the circuit. Node buf is the first inverter of the clock driver, and the failure matches the BSIM-CMG trouble of the note "divider: transient stops on a time step too small", where bench divider reruns such a case at 1 ps. A deck cannot rerun. We did not find out why the shorter run passed.

## Fix

The deck tightens the charge tolerance (`chgtol=1e-16`), as the oscillator sweep and bench divider's long-step runs do. The 9 ns run at ff then passed at 3 ps with 3719 time points, against 4904 at a 2 ps step, and tt took 3527 points against 3450 without the option. Every corner ran to the end, on the clean cells and with the swallow-counter fault.
