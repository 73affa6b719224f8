# Flow bench: a clock check that exits is no catch

## What failed

The clean-clone sign-off run of commit 32e255f ended SIGNOFF FAIL on its faults: the fault ref_period_in_ns (the reference period written in ns in an SDC read in ps) made bench flow stop at its new clock check with "the constraints time ref_clk at 0.004 ns, not the 250 MHz reference's 4 ns" and exit 1. signoff counted the row logic_setup as giving no value, and a bench that gives no value is a crash to its fault check, not a catch, so no item went from pass to fail.

## Cause

The clock check was written as an error, as a missing file is. A wrong constraint is a design that fails, not a bench that cannot run, and a failing design must fail its row through a figure.

## Fix

When the clocks fail the check, the bench times the synthesised netlist against the constraints as written (both library corners, ideal clocks, no wires, the 5% derate) and prints that worst setup slack as setup_slack_ns when it is negative, with a line on stderr that says where it comes from. It gives no hold, route or layout figure then, and it still exits 1 when that slack is not negative, since no layout was timed and a passing setup figure cannot be given. On a patched copy the bench printed setup_slack_ns = −2.8553 after 17.6 CPU s, against about 1500 CPU s for the whole flow that the fault used to rerun.
