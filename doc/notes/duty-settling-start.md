# duty: the measured cycles came before the ring and the buffer had settled

## What failed

Bench `duty` at commit bc36e0e read the duty at `clk_out` over cycles 8 to 20 of each 22-cycle run (1.6 to 4.0 ns), and the document said that the duty was within 0.1 point of its settled value from the fifth cycle on. That had been checked on the nominal part at tt only. At ss we ran each seed for 120 cycles (24 ns) at the band and vctrl that the bench had found, and took the duty over cycles 70 to 110, where it no longer moves. The bench's figure was off by up to 0.33 point, and for six of the ten seeds it lay further from 50% than the settled value.

| Seed | Bench at bc36e0e (%) | Settled, same vctrl (%) | Difference |
| --- | --- | --- | --- |
| 3 | 47.43 | 47.64 | −0.21 |
| 4 | 50.62 | 50.41 | +0.21 |
| 6 | 51.37 | 51.08 | +0.29 |
| 9 | 51.96 | 51.63 | +0.33 |
| 10 | 49.28 | 49.28 | 0.00 |

The ring's frequency fell by another 0.2 to 0.3% after the window as well (nominal part 4.988 GHz in the window, 4.975 GHz settled).

## Cause

Two parts of the circuit started far from their running state.

The first is the buffer's coupling capacitor. The deck held node a at 0 V at the operating point, with osc low, and the capacitor then started with almost no charge. Its running charge depends on the part, because the bias resistor centres a on the first inverter's own switching point while the ring's duty sets the mean of osc. At ss it ranges from −40 mV (seed 3) to +19 mV (seed 9) between osc and a, and the bias time constant is about 2.8 ns, so the duty was still moving by 0.02 point a cycle in the window.

The second is the band elements that are switched off. The kick leaves ring1 high and ring0 and ring2 low, and every plate sat at 0 V, so the off elements on ring1 started with the whole supply across them and those on the other nodes with none. A running off plate pumps itself through its switch to a level a little below ground at its lowest point. Until the ring1 plates got there, stage 1 carried a different load from the other two, and the ring's frequency and the duty at osc kept moving (by 0.8% and 0.3 point between 1.7 and 10 ns on the nominal part at ss).

## Fix

Every run now starts close to the running state.

- The off plates start at the pumped levels that the oscillator bench uses (`vco_seeds.plate_levels`, 0.98 of the ring node's level minus 88 mV). With only this change, the frequency and the duty at osc of seed 9 at ss were flat within 0.01% and 0.01 point from the fifth cycle to the fiftieth.
- Node a starts where the previous run of the same part found the running charge. When the capacitor holds that charge, the bias resistor carries no mean current, so the mean of b equals the mean of a. Each run measures that gap over its measured cycles, and the next run starts a higher by the gap divided by the fall of the gap per mV of a's start, which each part measures from two of its runs (0.72 at ss, 0.57 at tt and 0.41 at ff on the nominal part). A duty figure is taken only from a run whose gap is within 1 mV, which holds the duty within 0.025 point (0.024 point per mV at ss).

With both starts in place the duty over cycles 3 to 9 agreed with the settled duty within 0.01 point on the nominal part and on seed 9 at ss. The runs went from 13 and 22 cycles to 10, with 5 measured, and the step control was tightened as well (note "duty: a 2 ps step misplaces the buffer's output edges at ff"). The bench at ss now gives 47.69 to 51.67% over seeds 1 to 10, against 47.43 to 51.96% before. Every seed lies within 0.05 point of its settled duty in the table above, whose runs used a plain 2 ps step and ran 0.1 to 0.3% below 5.0 GHz.
