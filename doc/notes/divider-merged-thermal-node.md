# Divider: the merged chain's stepped runs find their operating point by source stepping at tt

## What failed

In the clean-clone sign-off run of commit 70fe40b, bench model stopped at tt: each of the three stepped divider
runs (N = 10 to 20 in one run, at 11, 7 and 1.4 GHz, on the netlist with parallel copies merged) reported
"singular matrix: check node n.xmcounter.n77#t" at the operating point, and again on the retry with spice3 gmin
stepping in 20 steps. The bench took the second report as a failure, so no tt figure of bench model was printed
and the sign-off ended SIGNOFF FAIL (spec). ss and ff ran as before.

## Cause

The node is the self-heating node of one merged mcounter device (BSIM-CMG names it NODE#t). On the retry, spice3
gmin stepping gives up at that node and ngspice goes on to source stepping, which completes; the transient then
runs to its end. The retry rule allowed only a clean log, so a finished run with a valid operating point was
thrown away. The thermal node is not a circuit node and cannot float.

## Fix

On the retry only, a singular matrix is allowed when every one reported is at a thermal node, gmin stepping
failed and source stepping then completed (scripts/spicerun.py, RECOVERED_BY_SOURCE; tests in
tests/test_spicerun.py and tests/test_divider_bench.py). Applied to the three logs of that run, the rule finds no
other failure, and the stepped counts read from their waves are 10 to 20, each N right, at 1.4, 7 and 11 GHz.
A singular matrix at a circuit node, or source stepping that does not complete, still fails the run.
