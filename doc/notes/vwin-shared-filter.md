# vwin: one filter node for both comparators

## What failed

An earlier cell had one 100k and 100 fF filter from vctrl, with both comparators' input pairs on its output node. Its trip came out 11.8 mV above the threshold.

## Cause

Each comparator kicks charge onto both of its inputs when it fires. On the tap side each tap node takes the kick of one pair, but the shared input node took the kicks of both pairs every cycle. The input node therefore moved further than either tap during each decision, and the difference shows up as an offset.

## Fix

Each comparator has its own 100k and 100 fF filter (R4 and C1 for vhi, R5 and C6 for vlo), and each tap carries 100 fF (C2, C3). Every input of a pair now sees the kick of one pair through the same capacitance, so the kicks match. The nominal trips are now within 1.25 mV of their thresholds at tt, ss and ff (doc/vwin.md).
