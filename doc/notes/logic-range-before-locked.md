# Logic: out of range seen late between oe and locked

## What failed

In the clean-clone sign-off run at commit 4c6d44b, bench model's drift past band 15 at ss (N = 20 drifted −39.0%) and at ss_wire2 (−36.6%) took three tracking steps to band 15 and then reported range_lost with oe falling 16.5 reference cycles after vwin_hi rose, against the two cycles that out of range allows. Locked was already low.

## Cause

After a band step, oe returns at the first good lock window and locked one window later. The band-end check acted at once only while locked, and otherwise waited for the sixteen samples of a band step. The third step landed in band 15 with vctrl still moving, so vwin_hi rose in the window between oe and locked.

## Fix

The band-end check acts at once while locked or oe is high. The same case at ss (`python3 benches/model.py --params model/params/ss.json`, design mode on the committed parameters) then gave range_lost with oe falling 1.5 cycles after vwin_hi. The logic bench's checks and the model's figures did not change.
