# divider deck: first fb period long at ss

## What failed

The first cut of bench divide_ratio took the ratio from the first `fb` period after the DC operating point (first to second rising edge, 5 ns run). It read 17.00082 at tt, 17.00802 at ss and 17.00961 at ss_wire2, so at ss_wire2 the figure sat 0.0004 inside the row's upper bound of 17.01 on a divider that counts right.

## Cause

The first `fb` edge comes within two input cycles of the start, while the chain's dynamic nodes still hold their DC values, and it lands 1.9 ps (ss) to 2.3 ps (ss_wire2) earlier than a settled edge would. A 13 ns run of the same deck at ss gave 17.000000 for the second and third periods. The count itself was never wrong.

## Fix

The deck takes the ratio from the second period (second to third rising edge) and runs 9 ns instead of 5, which takes about 1.8 times the time points. Every corner now reads 17.00000.
