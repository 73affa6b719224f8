# outbuf: slow edges at the end of an M5 stub

## What failed

With the stub routed on M5 (19.3 ohm/um, 0.172 fF/um, so 1.93 kOhm and 17.2 fF for 100 um), the 20-80% rise time at the sink inverters' input was 25.3 ps (fall 24.5 ps) in a first hand-written version of the cell and of bench outbuf at tt, from the schematic, against the 25 ps we want for a clock. This was with a 48-fin final driver whose own output edge was under 5 ps, so a bigger driver could not help.

## Cause

The wire sets the edge. The M5 route has an RC product of about 33 ps, and the far end of a distributed line is slow even when it is driven by an ideal step. At ss, with R and C both up 20%, the product grows by 44%.

## Fix

The stub is routed on M6 (11.86 ohm/um, 0.176 fF/um), a 64 nm pitch layer with about 40% less resistance at the same capacitance. Its RC product is 21 ps, and the edge at the sinks is 17.6 ps rise and 16.7 ps fall at tt (bench outbuf, schematic). The driver stays at 4 x 12 fins.
