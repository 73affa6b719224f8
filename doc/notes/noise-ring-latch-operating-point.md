# Noise budget: the ring's noise deck meets a singular matrix in the output buffer at ff

## What failed

The first budget run at ff on the merged netlist (parallel copies joined) stopped in the ring's noise deck with "singular matrix: check node n.xoutbuf.n28#di". The Kvco and reference transients before it had passed. The warning came six times, in the operating points of two of the sixteen bias points, and each time gmin stepping went on to complete.

## Cause

The noise deck holds the three ring nodes at DC, so the output buffer sees a DC level at osc, and its self-biased input stage puts its clock nodes near mid-supply. The master latch behind them (N28 is one of its devices) then has no preferred state, and the operating point passes close to a singular pivot inside it. The noise deck drops the `.ic` lines of the sweep's deck, which is where the sweep's latch start holds that latch. Joining the buffer's parallel copies changed the path of gmin stepping enough to meet the pivot at ff.

## Fix

The noise deck always holds the latch with `.nodeset v(xoutbuf.mb)=0`, as the sweep's latch start does with `.ic`. The failed deck then ran clean, and its capacitances, device noise and gate gains agreed with those of the warned run to the printed digits (noise densities within 4e-9). A 100 MΩ leak on every node cleared it as well.
