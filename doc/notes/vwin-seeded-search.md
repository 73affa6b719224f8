# vwin: seeded trip search stopped or ran long

## What failed

The seeded offsets came from a bisection deck: two full cells (every parallel copy, each with its seed's offsets), one for each side, and eight steps that each set vctrl with `alter` and ran 1 ns from a new operating point. At tt with the 0.725 and 0.275 VDD thresholds, seeds 1 and 3 stopped on "Timestep too small ... trouble with node ref_in" at 40, 15 and 5 ps maximum steps, and seed 2 on a singular matrix at `n.xlo.n163#t` and `vdd#branch`. Every attempt took about 25 CPU s, against about 6 s a seed.

## Cause

Two things, each enough to break the budget or the run.

- Every step solved the operating point of two seeded cells anew. Plain Newton and both gmin stepping methods failed each time, and source stepping took most of the CPU. Without a latch preset the operating point also rested on each latch's balanced point.
- At the default trtol a decision near the trip stops with a time step too small just after the reference edge. ngspice names ref_in, but the trouble moves to the next node in the reference path when ref_in is driven directly. A tighter reltol (1e-4) stopped it on the nominal part, but then the seeded operating point failed outright.

## Fix

The search is now one transient a seed on one cell (`search_deck` in `benches/vwin.py`).

- vctrl is held at VDD/2, and each comparator's input node is held on its own level by a current into it. In a window after each decision that current has a feedback term with a gain of 40, which pulls the node onto the new level within a fraction of a nanosecond instead of the filter's 10 ns. Before each decision the node sees the cell's own filter again.
- Each level is a capacitor that moves by 12, 6, 3 mV and so on after each decision, down after a decision above the trip and up after one below. Seven decisions give a last step of 0.375 mV.
- The options are Gear of order 2 with trtol=1 at the default reltol, and only the high node of each latch is held.
- Each seed's operating point starts from the nominal part's node voltages (`.nodeset`), which a search on the merged netlist gives first.
- A run that stops goes again at a 40 ps maximum step instead of 200 ps. Both starts are kept in the result, their CPU is added, and a seed that fails both raises.

At tt, ss and ff every seed ran (`python3 scripts/run_local.py vwin CORNER`, schematic). Only ff seed 3 needed the second start, where the first stopped at the last decision (25.06 ns). In that bench, which runs two seeds at a time on a shared machine, a seed took 3.2 to 7.4 CPU s and ff seed 3 took 13.3 s with both starts. One at a time, as the model bench runs them, the ff seeds took 3.7 to 5.5 s and seed 3 took 9.3 s. The nominal part reads −0.125 mV on both sides at every corner, which is within the last step of the threshold.
