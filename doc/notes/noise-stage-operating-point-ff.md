# Noise budget: a held edge stage loses its operating point at ff

## What failed

`python3 -m noise --corner ff` stopped in its first stage deck (the reference buffer's input inverter held at its switching point) with "Transient op failed, timestep too small". The coarse and fine DC sweeps had found the switching point (0.3493 V at VDD = 0.735 V), but the operating point at that input, which the `.noise` run needs, failed in every mode of ngspice: gmin stepping, true gmin stepping, source stepping and the transient start. The same decks passed at tt and ss.

## Cause

A stage held at its switching point leaves the stages after it near theirs as well. Here the buffer's output inverter and the detector's input inverter sit close to mid-supply, and the detector's NAND latch behind them is then close to balance. At -40 °C an operating point started from scratch does not find that state, although a DC sweep reaches it by continuation. Each new `dc` command also starts from scratch, so the fine sweep failed the same way whenever it began within about 10 mV of the crossing.

## Fix

Every stage now takes two runs. The first sweeps the held input from 5 mV in 10 mV steps, then from 50 mV below the crossing in 250 µV steps, and keeps the fine sweep as an ASCII raw file. The second holds the input at the crossing, interpolated between the two sweep points around it, and starts every node from the voltages interpolated there (`.nodeset`), so the operating point begins next to its solution. Then `.noise` runs. The failed deck at ff now holds ref at 0.36750 V (VDD/2 = 0.3675 V) in 19 CPU seconds.

We first tried stronger leaks on every node (100 MΩ and 10 MΩ instead of 1 GΩ). 100 MΩ got one stage through and not the next, and each failed operating point cost about two CPU minutes before ngspice gave up, so the leak stays at 1 GΩ.

The sweeps then met a singular matrix at ff in the gmin steps of their very first operating point, which went on to converge. The coarse sweep began with the held node at exactly 0 V, where the device driving it has no bias at all and its thermal node has no usable pivot, so the coarse sweep now starts at 5 mV. Since a fine sweep that began 10 mV below the crossing failed its operating point at ff (the first deck above), the fine sweep begins 50 mV below, and a sweep deck that still fails at its start is repeated once with the fine sweep from 5 mV, which reaches the crossing by continuation. That repeat has not been needed in the runs so far.
