# divider: transient stops on a time step too small

## What failed

The divider bench at ff stopped in its first case (N = 10 at 2.5 GHz) with "Timestep too small; time = 1.325e-10 ... trouble with node drive_in", at a 5 ps maximum step. The same bench had passed every case at tt and ss at 5 ps. At ff, 4 ps failed in the same way and 3, 2 and 1 ps passed.

## Cause

We did not find one in the circuit. The failure comes about 20 ps after the end of the first source ramp, and the step collapses to 1e-23 s, so Newton fails however short the step is. The source and its two driver inverters alone run cleanly at 5 ps, and neither a larger source resistance (500 Ω, 1 kΩ with 10 fF), slower source edges (25 ps), a 100 MΩ shunt nor a larger gmin changed it. This matches the BSIM-CMG trouble seen in the oscillator bench.

## Fix

The bench runs each case at a 3 ps maximum step, and only a case that stops on a time step too small runs again at 1 ps. Any other failure, or a failure at 1 ps, stops the bench. The 3 ps step costs about 1.4 times the CPU time of 5 ps.
