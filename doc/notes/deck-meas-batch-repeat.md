# decks: netlist .meas lines run again after the control section

## What failed

The first cut of bench buffer_duty had its `.meas` lines in the netlist and a control section holding `run`. Its log showed the transient twice with the same figures, and the run took 10.6 CPU seconds at tt, against 5.5 s for the final deck. In bench divide_ratio, with the analysis moved into the control section (`tran`), a second pass found no data, failed `ratio_17` ("insertnumber: fails", then "ratio_17 = failed") and would have voided the run in sign-off.

## Cause

After the control section, batch mode goes through the netlist's analysis once more. With `run` in the control section the transient ran a second time, and with `tran` there the second pass only repeated the `.meas` lines, without data. A control section without either runs before the batch transient, so the CPU line at its end would come before the simulation.

## Fix

Both decks keep the `.tran` line in the netlist and run the analysis and every measurement in the control section (`run`, then `meas`, `let` and `print`). Each log now holds one transient and one set of figures. The measurements are tested on stand-in signals in ngspice through the decks' own control sections (tests/test_deck_benches.py).
