# pfd: reset delay too close to 80 ps at ss

## What failed

The first reset chain was three 1-fin slvt inverters, stacked 3, 3 and 2 high, and a 2-fin lvt driver. The delay from the falling edge of `reset` to the falling edge of `reset_late` was 57.5 ps at tt, 78.1 ps at ss and 45.1 ps at ff, and 100.7 ps at ss with the wire load doubled (pfd bench deck at zero offset, schematic). The window is 40 to 80 ps at every corner, so ss had 2% left and the doubled-wire case was out.

## Cause

Two things stretched the slow corner. Every stack node carries its own `cwire`, and with 1-fin devices the wire was a large part of each node's load. Wire capacitance does not speed up at ff or slow down at ss the way the devices do, but it does scale the delay, so a wire-heavy chain moves more with cwire. The 4-input reset NAND also had 2-fin pull-downs, and its slow edge into the chain added delay that spreads like a plain lvt gate (ss/ff about 1.9).

## Fix

The three stacked stages are now 5 fins each (3 high), so the device load dominates the wire, and the reset NAND has 3-fin pull-downs. The driver is a 3-fin rvt inverter, which trims the total back up to the middle of the window. The same deck now gives 53.3 ps at tt, 69.9 ps at ss, 43.0 ps at ff and 77.7 ps at ss with doubled wire. The ss/ff ratio dropped from 1.73 to 1.63.
