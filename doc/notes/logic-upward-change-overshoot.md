# Logic: oe high through the overshoot of an upward N change

## What failed

The model's continuous-lock cases (`python3 scripts/model.py --corner tt`, `ss` and `ff` on the design-value parameters) gave a largest frequency error with oe high of 1.92%, 1.43% and 2.23% at tt, ss and ff, against the 1% of row oe_error. Every worst case was an in-band N change upward, for example 17 to 19 at tt, which ran up to 4.841 GHz against 4.75 GHz.

## Cause

The fast path kept oe high through every in-band change. A downward change undershoots, which the row allows because a tile can always run slower, but an upward change overshoots the new target while the loop settles.

## Fix

An upward in-band change lowers oe on the edge that takes the write and raises it at the first good lock window, 258 cycles after the write. A bad window after that and before locked counts as a loss of lock. Downward changes keep oe high. The same runs then gave 0.109% at tt and 0.117% at ss, and the logic bench checks the oe timing of every in-band change at tt, ss and ff.
