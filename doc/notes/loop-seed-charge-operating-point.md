# Loop bench: a seed's zero-charge run finds no operating point at ff

## What failed

In the clean-clone sign-off run of commit 70fe40b, bench loop stopped at ff on seed 8's zero-charge run (detector
and pump on transistors, vctrl started at the preset 0.3586 V): "Transient op failed, timestep too small", with
dynamic gmin, true gmin and source stepping all failing before it. Seeds 1 to 7 had run.

## Cause

The deck skipped the plain Newton start (noopiter), and at -40 C on this seed every stepping method lost the
operating point. The maximum time step plays no part. The same deck ran at a 4 ps step with the same failure.

## Fix

The zero-charge run now tries a plain Newton start when the operating point fails (pump_seeds.run_charge). Seed 8
then gave +11.58 ps and -71.01 dBc, against +11.72 ps and -70.72 dBc with a 10 GOhm leak in place of 1 TOhm. Seeds 9
and 10 gave -0.80 and -4.75 ps. Any other failure, or a second failed start, still stops the bench.
