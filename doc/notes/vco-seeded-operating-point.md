# vco: operating points of seeded parts and of the hot, low-supply crossing

## What failed

Two oscillator runs stopped before their first cycle.

- Bench `vco` at ff, seed 10 (`scripts/vco_seeds.py` band edges on the seeded netlist): "Transient op failed, timestep too small", with gmin and source stepping both failing and the trouble at node `xvco.vpv`. The bench stopped, so no vco row was judged at ff.
- Bench `vco --nominal` at the crossing ff_hot_low (ff devices, 0.665 V, 125 °C): band 0 reported a singular matrix at `n.xvco.nsn0_1#t`, and the rerun with the buffer's latch held moved it to `n.xvco.nsp0_1#t`. Both are thermal nodes of the ring's starving devices, and gmin stepping recovered each time, but the run checker counts the warning as a failed run.

## Cause

At the bottom of the vctrl range (2/7 of VDD) the V-to-I device carries little current, and the diode-connected mirror at `vpv` then sits in weak inversion. With seed 10's offsets the solver's start lies far enough from the solution there that none of the stepping methods reaches it. The nominal part's voltages at the same point (0.541 V at `vpv`, 0.057 V at its source and 0.323 V at `vn` at ff) are close enough that Newton converges from them. A start 60 mV off did not.

The thermal nodes are the same case the sweep already met at ss in band 0 with the latch held (note on the oscillator sweep and the buffer latch). With gmin stepping first, the solver passes through a point where a thermal node has no usable pivot. The plain Newton start, which the decks skip with `noopiter`, reached the same operating point with no warning in both latch states.

## Fix

The decks are unchanged for every run that worked before. Two fall-backs were added.

- A seeded run whose operating point fails is repeated once with `.nodeset` at the nominal part's V-to-I voltages. The vco bench finds them once per corner with a 2 ps run of the nominal netlist at band 0 and 2/7 of VDD. Seed 10 at ff then ran, with its least overlap at 4.88% (bands 1 and 2).
- A run that still reports a singular matrix with the latch held is repeated once more with the plain Newton start as well, in the sweep and in the seeded runs. That run must be clean.

## One order of starts

The two fall-backs above still left a gap. A failed operating point was retried once from the guess and a singular matrix moved on to the latch-held start, but nothing moved a run on after it failed from the guess. With the degenerated V-to-I mirror (note "vco: band overlap lost to offsets in the ring's bias"), seed 7 at tt lost its operating point at `vpv` both from the plain start and from the guess, and an operating-point check of seeds 1 to 40 found the same case on the earlier ring (tt seed 30). In both, the latch-held start and the plain Newton start reached a normal point (0.540 V at `vpv` and 0.318 V at `vn` for seed 7), so the part is sound and the order of starts was at fault.

Every oscillator run now goes through one ladder of starts, `run_starts` in `scripts/vco_sweep.py`. The band sweep, the seeds' band edges, the probe that finds the guess and the duty bench all use it.

| Start | Operating point |
| --- | --- |
| 1 | gmin stepping first (`noopiter`), nothing held |
| 2 | as 1, with `.nodeset` at the nominal part's V-to-I voltages, where the run has them (the seeds' band edges) |
| 3 | as 2, with the output buffer's latch held (mb at 0 V) |
| 4 | as 3, with the plain Newton iteration first |

A failed operating point and a singular matrix both move the run to the next start. A time step too small at 2 ps is repeated at 1 ps within the same start. A run that fails its last start, or fails in any other way, raises, which stops bench `vco` and fails the seed in bench `duty`. Runs without a guess (the sweep and the duty bench) have three starts.

In bench `vco` on the ring with the degenerated mirror (vco netlist 4bc11cc7, seeds 1 to 10, schematic), seed 7 at tt failed from the first two starts and ran from the third. At ff, seed 3 failed its operating point from the first start and reported a singular matrix from the second, and ran from the third, and seed 7 ran from the second. The nominal sweeps at tt, ss and ff ran from the first start in every band. At ss_wire2 every band of the sweep reported a singular matrix from the first start and ran from the latch-held one, and seed 7 reported one from the first start and ran from the guess. The duty bench at tt needed no second start. A start that fails costs a whole run when its warning comes from gmin stepping that recovered, so a seed that meets a singular matrix at the latch now spends one run at the guess first.
