# Noise budget: the pump deck on the merged netlist meets a singular matrix at every start

## What failed

The first budget run at tt on the merged netlist (parallel copies joined) stopped in the pump's noise deck. The deck met "singular matrix: check nodes n.xvfn.n21#t and vmn#branch" from each of its three starts: 10 GΩ and 1 GΩ on every node with gmin stepping, and 1 GΩ from a plain Newton start. On the full netlist the same ladder had passed at its first start.

## Cause

This is the case of the note "Noise budget: singular matrix in the pump's .noise operating point". The node is the thermal node of a device in vforce, whose open transmission gates leave it with no DC path but leakage, and vforce itself has no parallel copies. Joining the copies in bias, cp and ugb changes the matrix that gmin stepping passes through, and whether a step lands on a singular pivot depends on that and on the exact bias.

## Fix

The ladder of starts now takes the plain Newton start at each leak before the next leak: 10 GΩ with gmin stepping, 10 GΩ from a plain Newton start, then 1 GΩ in both ways. The failed deck passed from the second of these, and also at 100 GΩ and 1 TΩ with gmin stepping. Its current noise lay within 3e-5 of that of the full netlist from 1 kHz to 1 GHz. In the later merged runs at tt the first start met the warning again (at n.xvfn.n25#di) and the second one passed.
