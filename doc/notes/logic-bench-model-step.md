# Logic bench: the model's step

## What we saw

The logic bench spent nearly all of its CPU in the model. At the model's own step of 5 ps (800 a reference period)
its 82 runs took 720 CPU s of model time out of 741 for the bench, on a machine shared with other runs (working tree
on top of bc36e0e, logic RTL with the lock-bit fix). The bench's checks are about the logic: which band, trim and
path it picks, when its lines and status bits move, and where the loop settles. None of that needs the ring's phase
resolved to 5 ps.

## Comparison

The same bench was run at 200 and at 100 steps a period, and every trace was compared with the 800-step run. The
event times of the logic's lines, status and divider codes, the final registers (gain counts included) and the
counted violations are exact comparisons, and the last 16 reference cycles' frequencies are relative ones.

| Steps a period | Step | Model CPU (s) | Runs with any event, register or count changed | Largest change of a final cycle's frequency |
| --- | --- | --- | --- | --- |
| 800 | 5 ps | 720 | (reference) | |
| 200 | 20 ps | 184 | 0 of 82 | 1.1e-8 |
| 100 | 40 ps | 98 | 0 of 82 | 2.3e-8 |

## Choice

The bench runs the model at 200 steps a period. That is 20 ps, about 50 steps a cycle of the fastest feedback that
the band search counts (band 15 at N = 10, near 1 GHz), so the logic sees every fb edge with room to spare while the
CPU falls by a factor of 4. At 100 steps the results were the same too, but the fastest feedback would get only 25
steps a cycle. The model bench keeps its own 5 ps step, because its relock and settling figures come from the
ring's phase.
