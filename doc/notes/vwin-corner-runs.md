# vwin: nominal runs at ss and ff

## What failed

With the thresholds at 0.725 and 0.275 VDD, the nominal runs passed at tt and failed at the other corners.

- The trip run at ss reported a singular matrix at `n.xhi.n264#t` and `xhi.lo_qb`, and at ff at `n.xhi.n160#t` and `xhi.hi_q`.
- With that fixed, the trip run's operating point at ff (−40 °C) failed in gmin and source stepping ("Transient op failed").
- The decision run at ff then stopped the bench with "the output never rose" for vhi at 1 mV of overdrive.

## Cause

- The latch presets held both nodes of each set-reset latch, one of them at vss. The NOR2 NMOS on that node (N264, N160) then sits with every terminal at 0 V, and the operating point meets the singular matrix at its thermal node.
- The decks used reltol=1e-4 (with `rshunt`) to keep decisions from stopping on a time step too small, and that operating point does not converge at ff.
- The decision cases were set 1 mV and 20 mV past the ramp's trip. The ramp averages an up pass and a down pass, each with the filter's lag and its own kick history, while a decision run starts from rest with the input node equal to vctrl. At ff the ramp put the hi trip 1.125 mV below the trip seen from rest, so the "rise" case at 1 mV was still below it.

## Fix

- Only the node that starts at VDD is held. The other follows through the latch.
- Every vwin deck uses Gear of order 2 with trtol=1 at the default reltol, which also clears the stops at the reference edge (note "vwin: seeded trip search stopped or ran long").
- The decision cases are set from the trips of a search on the nominal part, which starts from rest like the decision run.

The trip run also moved to a 0.1 ns maximum step (40 ps as a fall-back) and a 10 mV window. At tt this gave the same trips and a kick within 1% at 0.6 of the CPU. Every corner now runs, and the nominal part takes 37 to 47 CPU s a corner.
