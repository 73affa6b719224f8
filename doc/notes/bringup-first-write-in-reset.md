# Bring-up: the first write lost in the reset release

## What failed

The first run of the bring-up walk on the model at tt failed its first step. N = 10 was written 20 ns after the
power-on reset, and status still read 0x00 after all 400 calibration polls, while every later step locked.

## Cause

The logic releases its reset through two flops on the reference (`reset_sync` in the logic's top). The link sent
the write at once after the 20 ns reset, so reg_wr fell in the two cycles in which the register block was still
held in reset, and the write was dropped without a trace. Status reads 0 both in idle and in the first settle at
mid-supply, so the polls could not tell the two apart.

## Fix

The link waits five reference cycles after the reset before the first access, as the model bench does. The code
also reads ctrl back after every write with start and fails the step at once when it does not hold the N written,
so a lost write now shows as "ctrl does not read back the N written" instead of a calibration time-out.
