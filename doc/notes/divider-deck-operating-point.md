# divider deck: operating point at ss

## What failed

With `.option rshunt=1e9 noopiter`, as in bench divider, the operating point of bench divide_ratio at ss and ss_wire2 reported "singular matrix: check node n.xmcounter.n78#t", then "Dynamic gmin stepping failed" and "True gmin stepping failed", and only source stepping reached a solution. At tt and ff it converged at once. Bench divider meets a warning like this and reruns the case with spice3 gmin stepping, but a deck runs once. With `gminsteps=20` the spice3 stepping itself failed at every corner. The plain Newton start, a 3 Gohm shunt, more iterations (`itl1=500`) and a clock held high at DC each failed the same way at ss.

## Cause

The node is the self-heating node of N78, an n device of mcounter's borrow logic. As in the note "mcounter: no DC operating point", the chain's TSPC nodes are held by leakage alone at DC. At ss a 1 Gohm shunt was not enough for gmin stepping to get through, and 100 Mohm was. We did not look further.

## Fix

The deck uses `rshunt=1e8`. The operating point then converges at tt, ss, ff and ss_wire2 with no warning. A shunt passes about 7 nA at most, which moves a held node of 0.5 fF by under 10 mV over the longest clock phase at 4.25 GHz (two input cycles, 470 ps), far from any switching threshold. At tt, ss and ss_wire2 the ratio read 17.00000 with either shunt.
