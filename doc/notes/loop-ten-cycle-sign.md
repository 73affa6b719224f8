# loop: wrong correction sign in one of the ten cycles at ff

## What failed

In the first whole sign-off run, the ten-cycle run at ff reported the right sign in 2 of 3 judged cycles, so `ten_sign_ok` and `locked` were 0 at ff. The fb-to-ref offsets were 10.7, 7.7 and 5.2 ps in those cycles, all with fb late, so vctrl should have risen in each.

## Cause

The bench compared vctrl just before consecutive reference edges. After each pump pulse vctrl carries a kick on C2 that decays through R1 with a time constant of about 2 ns, and 16% of it is still there one cycle later. When the offset falls from 7.7 to 5.2 ps the kick shrinks by a third, and by our arithmetic that change (about 0.07 mV) outweighs the cycle's integral step (about 0.03 mV). The measurement was wrong, not the pump.

## Fix

The bench now takes the filter's charge, C1·v(mid) + C2·v(vctrl), before each pair. Its change over a cycle is the net pump charge of that cycle, whatever the split between the two capacitors. A unit test holds a record in which vctrl falls while the charge rises. With this change the ten-cycle run at ff gave the right sign in 3 of 3 judged cycles, in `make sim BENCH=loop CORNER=ff` and in the sign-off run in CI.
