# Logic: locked read 1 after a write that opened the loop

## What failed

After lock, a ctrl write with start that began a cold calibration or parked the tile left status.locked at 1 for
one more cycle, while cp_en was already low and the band already 0. In the model at ss, locked at N = 10 and
written 11, the model's own wait_locked returned 4 ns after the write with the ring at 1.245 GHz against 2.75 GHz.
The logic bench had not seen it, because its N-change cases waited 8 cycles after the write before waiting for lock,
and the bring-up code read status 4 cycles after every write.

## Cause

The lock detector cleared locked only through its enable, which is the registered cp_en. The register block takes
the write on one edge (start_request), the sequencer acts on it on the next (cp_en low, band 0, calibrated 0), and
the detector saw cp_en low one edge later still. A fast-path write did not show it, because the sequencer restarts
the detector in the cycle it acts.

## Fix

The register block decodes the start write and the detector restarts on the edge that takes it, so locked is 0 from
that edge on, whatever the write starts, and lock needs two fresh windows. The development testbench counts the
cycles in which locked reads 1 within two lock windows of a start write (12 at the old logic, 0 now), and the logic
bench's start-write case reads status at every falling edge after a repeated N, an in-band N, a cold pair and a park
on each parameter set. The N-change cases and the bring-up code now read status at the first edge after the write.
