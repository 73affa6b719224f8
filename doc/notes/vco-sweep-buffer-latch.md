# vco sweep: singular matrix in the output buffer's latch at ff

## What failed

With the oscillator sweep loaded by the real prescaler, output buffer and clock-tree stub, `make loop CORNER=ff`
stopped in its band-fit sweep: "singular matrix: check node n.xoutbuf.n18#di" in the operating point of band 5 at
vctrl = 0.212 V. Gmin stepping recovered, but the run checker counts the warning as a failed run.

## Cause

The buffer's master latch (mb and m, N15 to N19) is held with its clock off at DC, so it is a bistable pair with no
input, and at −40 °C the leakage gives the solver no usable pivot at its metastable point. Which vctrl point meets
it depends on the ring's DC levels, so the light two-inverter load of the earlier sweep never showed it.

## Fix

The sweep deck picks the latch's state in its `.ic` line (mb at 0 V) beside the ring's own kick. The same band at ff
then ran with no warning and gave the same nine frequencies to the last printed digit. Once the oscillator runs, the
latch follows oe within two cycles, and the frequency is read after three.
