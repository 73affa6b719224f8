# Logic: the continuous-lock logic tripled the cell count

## What we saw

The first logic with stored calibration and band tracking synthesised to 8730 Yosys cells (`synth -top pll_logic`), against 2927 before it. Bench flow (`make flow` on the working tree, NUM_CORES 2, on a machine shared with two to three ngspice runs) placed 11296 standard cells and took 1996 CPU s, 1439 of them in the detailed router, where the notes on the flow's run time had 1849 to 2371 CPU s for the older logic on a similarly loaded machine.

## Cause

Three parts made most of the growth. The store's search port (the entry of lowest N that holds a given band) was a priority chain over all eleven entries, 37 bits wide, about 1100 cells. The band step scaled both counts at once, each by two constant products of 24 bits (about 1200 cells), and the threshold and preset arithmetic used constant multiplications that Yosys builds as full products.

## Fix

The band step reads the entries through the store's one read port, one a cycle (eleven cycles while the loop is still closed and locked), and keeps the first that holds the new band. One scaler serves both counts on consecutive cycles, and the constant products are written as shifts and adds. That gave 6959 cells. The entries' data flops then lost their reset, since an entry is only read while its valid bit is set, which gave 6537 cells. The bench's rules and results did not change (logic bench: 0 failures of 1263 checks).

The flow on the smaller logic placed 9730 standard cells and took 1657 CPU s, and 9482 cells and 1783 CPU s without the data resets, on the same loaded machine. A core utilisation of 40% and placement density of 0.45 instead of 50% and 0.55 took 1632 CPU s, so the flow's settings stay as they were. Every run routed with no violation and met setup (+0.59 to +0.65 ns) and hold (+0.021 to +0.025 ns) at both library corners with the 5% derate.
