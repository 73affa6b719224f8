# duty: a 2 ps step misplaces the buffer's output edges at ff

## What failed

With the runs shortened to five measured cycles (note "duty: the measured cycles came before the ring and the buffer had settled"), bench `duty` at ff gave 52.50% at `clk_out` for seed 9, while a 60-cycle run of the same part at the same vctrl settled at 52.57%. Both runs had the coupling capacitor at its running charge, and the duty at osc and at the stub's sink agreed within 0.01 point. Cycle by cycle, the 60-cycle run's duty at `clk_out` wandered between 52.49 and 52.62%.

## Cause

The time step. ngspice took the 2 ps maximum step everywhere in these runs, through the buffer's output edges as well, which are fastest at ff. The interpolated crossing at VDD/2 then moves with the position of the edge on the time grid, and that position drifts by a third of a picosecond each cycle. Over a long window the error averages out, over five cycles it does not. The same runs of seed 9 at 1 ps and 0.5 ps gave 52.566 and 52.573%, flat from cycle to cycle.

| Run, five measured cycles (clk_out, %) | 2 ps | 2 ps, trtol=3 | 0.5 ps |
| --- | --- | --- | --- |
| seed 9, tt | 52.200 | 52.255 | 52.240 |
| seed 9, ss | 51.665 | 51.673 | 51.682 |
| seed 9, ff | 52.502 | 52.581 | 52.573 |
| seed 3, tt | 47.485 | 47.548 | 47.537 |
| seed 3, ff | 47.357 | 47.437 | 47.412 |

## Fix

The decks keep the 2 ps maximum step and tighten ngspice's step control with `.option trtol=3` (the default is 7), so that the solver takes shorter steps through the edges. Those runs then lie within 0.025 point of the 0.5 ps runs at every corner, with 1 to 17% more time points than at a plain 2 ps. A plain 1 ps step did as well at ff but took 1.4 times the CPU time of the tightened 2 ps run. A 4 ps maximum step with trtol=3 also stayed within 0.025 point, but we kept 2 ps, since cells of this ring stop on a time step too small from 5 ps up (note "vco: transient stops on a time step too small").

The bench at c75f1c5 measured over twelve cycles at a plain 2 ps step, so its figures carry part of this error as well.
