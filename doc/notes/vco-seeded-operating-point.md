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
