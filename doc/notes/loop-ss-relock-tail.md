# loop: no settling figure at ss after the N step

## What failed

In the first whole sign-off run, bench `loop` at ss and ss_wire2 exited with "the record ends settled for 0 cycles, fewer than 5", so rows lock, spur and static_phase had no value at ss. The settling run then measured the relock after N from 16 to 17 as the time until the fb-to-ref offset stayed within 10 ps of its final value, over 400 ns after the step. At ss the offset was still 26 ps at the end of the record (20 ps at ss_wire2), falling by about a factor of e every 100 ns.

## Cause

The tail is set by the filter zero, R1·C1 = 80 ns at tt and 115 ns at ss with the +20% spread of both parts. After a 700 ps phase excursion it takes about 425 ns at ss to come within 10 ps, so a 400 ns record ends before the offset settles. Re-reading the same record with a 50 ps lock window also showed the loop as unlocked over its last 40 cycles, although its frequency had been within 0.1% of the target since 240 ns after the step.

## Fix

The relock is now measured as the specification states it, to 0.1% of the target frequency, cycle by cycle (`settle_freq_ns`, 240 ns at ss from the same record). The record after the step is 480 ns, and the lock window allows 100 ps of phase error (2.5% of a reference period) instead of 50 ps. The static phase error row is judged on its own, so the wider lock window does not loosen it.
