# mcounter: no DC operating point

## What failed

The first divider chain deck (prescaler, mcounter and scounter at tt, clock input low) found no operating point. ngspice reported "singular matrix: check node n.xm.n76#t", then gmin stepping, source stepping and the transient operating point all failed, and every node of mcounter came out as NaN. The prescaler alone converged, with its two flip-flop outputs near mid-supply (0.42 V).

## Cause

With the clock low, the output node of every TSPC flip-flop is held by nothing but leakage, because the evaluate stage above it is precharged off and the clocked n device below it is off. mcounter has six of them feeding static logic, and the Newton solver has no usable conductance on those nodes to start from.

## Fix

The bench decks set `.option rshunt=1e9 noopiter`, which puts 1 GΩ from every node to ground and starts the operating point with gmin stepping. The cells are unchanged. With 0.7 nA at most through each shunt, a held node of 0.5 fF or more moves by about 1 mV over the longest clock phase in the bench (0.8 ns, the low phase of the prescaler output at 2.5 GHz and ÷3), which is far from any switching threshold. A 10 GΩ shunt did not converge.

Note that any deck holding these cells, such as the loop, needs the same option or its own way to the operating point.
