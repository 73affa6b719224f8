# Noise budget: operating points of the ring's noise deck at ss and of an edge sweep at ff

## What failed

In the clean-clone sign-off run of commit 70fe40b, the jitter budget inside bench model stopped at two corners, so
the bench printed no figure there:

- at ss, the ring's noise deck (the three ring nodes held at 16 points of the cycle, the prescaler and output buffer
  as load) reported "singular matrix: check nodes xprescaler.q1 and vload#branch" in the operating points of some
  bias points, each time followed by gmin stepping that completed;
- at ff, the reference buffer's fine DC sweep (1 mV steps) failed its operating point at 0.35 V with "trouble with
  node xpfd.ref_inv", first from 50 mV below the coarse crossing and again from the bottom.

## Cause

Both are operating points of dynamic cells held at a DC level. In the ring deck, osc sits at an intermediate level
and the prescaler's latch behind it has no preferred state. Holding that latch with a nodeset only moved the pivot
to osc. In the edge sweep, the detector's input latch flips inside one 1 mV step near the buffer's switching point,
and the continuation from the step before cannot follow it.

## Fix

The ring's noise deck carries `.option rshunt=1e8`, a 100 MOhm leak at every node that adds no noise source. On
the failing ss deck it ran clean, with every node's noise density within 3e-5 and every gate gain within 5e-5 of
the warned run. The edge sweep gets a third start, from the bottom in 0.5 mV steps. The failing ff deck ran there,
with the crossing within 26 uV of a run at a 100 MOhm leak, and the stage's .noise after it ran clean. Tests cover
the deck line and the order of the three starts.
