# outbuf: singular matrix at the gate's DC point

## What failed

The gate run of bench outbuf at ff (oe low at the start) stopped with "singular matrix: check node xbuffer.mb" in the DC operating point. The runs that start with oe high converged at every corner.

## Cause

At DC the self-biased input stage sits at its own trip point, so every node derived from it sits near mid-supply too, including both latch clocks (ckl and ckbl at 0.35 V at 0.735 V). Both clocked inverters of the master latch are then half on against each other, and at -40 °C the leakage around mb is too small to give the solver a usable starting point.

## Fix

The latch clock inverter has 2 n fins against 1 p fin (N6, N5), so its trip point is below the bias point. At DC ckl now sits at 53 mV and ckbl at the supply, the master holds and the slave is open, and the operating point converges without the warning. The latches have half a cycle of slack, so the skewed ckl duty costs nothing.

Note that the latch state before the first clock cycles is whatever the DC solution gives. Once the clock runs, en follows oe within two cycles.
