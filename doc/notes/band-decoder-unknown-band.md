# Band decoder: an unknown band code read as band 0

## What failed

The Icarus reset test reported no unknown bit on band_th even with the band register's reset removed from a copy of the RTL, where 15 unknown lines were expected.

## Cause

The first decoder compared each line index with `int'(band)`. The cast turns an unknown code into 0, so an unreset band decoded as band 0 (all 15 lines high) and looked like a clean slowest band.

## Fix

Each line is now `band <= 4'(k)`, a four-state comparison that stays unknown when the code is unknown. The reset test has a case with the band reset removed, which must report unknown bits.
