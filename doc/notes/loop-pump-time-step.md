# loop: settling run stops at the eighth reference edge

## What failed

With the transistor pump in the settling run, every run at tt stopped at 31.985 ns, the eighth reference edge, with "Timestep too small ... trouble with node vcp_en#branch" (or another source's branch). The run used a 4 ps maximum step and ngspice's default tolerances. With the behavioural pump it ran through.

## Cause

We did not find one in the circuit. The step collapses to 5e-24 s at the same instant in every run, whichever source ngspice names, and Gear integration, `rshunt` and `trtol` made no difference. A 1 ps maximum step runs through, at 3.2 times the CPU time, and so does a tighter `chgtol`, which points at the charge-based truncation error of the BSIM-CMG devices. The oscillator and divider benches met the same trouble at 4 to 5 ps steps.

## Fix

The loop decks set `.option chgtol=1e-16` and keep the 4 ps maximum step. Over a 40 ns test, the fb-to-ref offsets agreed with the 1 ps run within 0.2 ps, and the CPU time was 0.31 of it.
