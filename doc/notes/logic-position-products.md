# Logic: the lock-position check was two thirds of the cells

## What we saw

While looking for the flow's CPU, Yosys's generic synthesis of each module alone gave the sequencer 2557 of about
4000 cells. Nearly all of it was the predicted lock position, which the sequencer needs in one cycle for the gain
check and for the fast-path choice on a ctrl write.

## Cause

The check compared 100 · (1024 · n_new − lo · n_cal) with −35 · (hi − lo) · n_cal and 135 · (hi − lo) · n_cal, each
product written at 28 bits. The two bounds multiplied a full-width signed product by n_cal again, so synthesis built
wide multipliers for what are 11 by 5 bit products, and (hi − lo) · n_cal was formed twice.

## Fix

lo · n_cal and (hi − lo) · n_cal are now 11 by 5 bit products, the latter formed once, and both sides of each
comparison are divided by the common divisor of 100, −35 and 135 (5), which the sequencer computes from its
parameters. The comparison is exact integer arithmetic either way. The old and new checks were compared on every
input (lo and hi 0 to 2047, n_new and n_cal 0 to 31, 2^32 cases in Verilator) with no mismatch, and the logic
bench's 82 model traces at 5 ps came out byte for byte the same with either. The flow's synthesis went from 4018 to
3204 cells and the routed block from 4713 to 3876 standard cells with taps, at the same flow settings (working tree
on top of bc36e0e).
