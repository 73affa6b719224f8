# Flow: where the CPU goes

## What we saw

Bench flow spends most of its CPU in the detailed router. On a machine loaded with about 12 runnable processes on 8
cores, the flow at bc36e0e with the lock-bit fix took 2140 CPU s over its steps, 1506 of them in detailed routing
and 253 in global routing. Each router runs its own pin access (206 and 211 CPU s), and the detailed router's first
two iterations cost 461 and 527 CPU s, the second of them repairing the 882 violations that the first left at the
M1 and M2 pins. The planted SDC fault (a 4 ps reference period) spends about as much again in timing repair.

## What was tried

All runs are the stock flow with the RTL of the working tree on top of bc36e0e, run to the end and timed on the same
machine, and every normal run below routed with no violation and met setup and hold at both corners with the 5%
derate.

| Change | Result |
| --- | --- |
| NUM_CORES 1 instead of 2, global and detailed route rerun from the same placement | pin access 189 and 233 CPU s, the first routing iteration 504 CPU s: no saving, and twice the wall time |
| lock-position check with short products (note "Logic: the lock-position check was two thirds of the cells") | 3876 cells instead of 4713, but 2371 CPU s, because the router needed five iterations after the first (one with a single violation left took 402 CPU s) |
| the same RTL with PLACE_DENSITY 0.55 instead of 0.65 | 1849 CPU s, three iterations after the first |
| the same with TNS_END_PERCENT 5 and SKIP_LAST_GASP 1 | the same cell count and slack (+0.4224 ns setup, +0.0177 ns hold), since no repair step sees more than one failing endpoint |
| the SDC fault, stock repair effort and density against the settings above | 3829 against 2944 CPU s, both failing setup (−2.648 and −2.704 ns) |

The time the router needs to clear its last violations varies from one placement to the next, so a single run
does not show how much of the saving at 0.55 comes from the density. The repair settings change nothing in a
run that meets timing. In the fault run the settings above together saved 1570 CPU s in the floorplan, clock-tree and global-route steps,
while its detailed route took 676 CPU s more on the design that the lighter repair left.
