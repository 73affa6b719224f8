# loop: settling run stops at the first fb edge with a longer time step

## What failed

The settling run spends 223,103 points at its 4 ps maximum step, and nearly all of them fall between edges, where
only the filter moves. With the maximum step raised to 20, 50, 100 or 200 ps (merged netlist, trap, chgtol 1e-16),
every run at tt stopped with "Timestep too small ... trouble with node ref_in" at the first fb edge, 1.8 ns into
the run. With `trtol=1` it ran at 20 ps but stopped at 30 ps after 22 ns, and with `trtol=2` it stopped at 30 ps at
the first edge.

## Cause

The run stops on the first step that reaches into an fb edge from a long step. The fb edge comes from a B-source
of the phase integrator, so ngspice has no breakpoint there, and with `trtol` at 7 the truncation error accepts a
100 ps step that lands on the foot of the edge. The next step goes through the edge, its Newton iteration fails,
and no shorter step from that point converges either, down to 1e-22 s. What we ran to narrow it down:

| Change (100 ps maximum step unless given) | Result |
| --- | --- |
| Gear, Gear with `maxord=1`, `itl4=100`, chgtol 1e-14 or the default, abstol 1e-10 with vntol 1e-5, gmin 1e-10 (at 20 ps) | stopped at the same point |
| `reltol=1e-4` | ran 40 ns at 20 ps, stopped at 5.8 ns at 40 ps |
| fb from a pulse source with 20 ps edges, loop open | ran 12 ns |
| fb from a pulse source with 200 ps edges | stopped 70 ps into the first edge |
| a 1 nF capacitor on a copy of the fb edge, or on a Gaussian around it | no shorter step, stopped at the same point |
| fb edges from the XSPICE `square` model driven by the fb frequency | stopped at the start of its first edge, at 4 ps too |

So a breakpoint ahead of the edge is not enough on its own. What holds is a step of a few picoseconds from before
the edge until it is over, which today's run gets by stepping at 4 ps everywhere.

## Fix

The fitted oscillator now holds a step guard, a Verilog-A device with no branches that loop.py compiles with
OpenVAF. Through `$bound_step` it keeps the step at 4 ps from 60 ps before each fb edge, each reference edge and
the N step to 250 ps after a rising edge (which covers the detector's reset and the pump pulse after the later of
the two edges) or 60 ps after a falling one. In between it lets the step grow to the next window, and the deck's
maximum step is 200 ps. Narrower settings did not hold: with 150 ps after a rising edge the run stopped at 4.17 ns,
at the end of the first pump pulse, and with 10 ps inside the windows of the falling edges it stopped at the first
falling fb edge. A 5 ps step inside every window ran, but moved the static phase by 0.2 ps and the phase settling
by one reference cycle, so the guard keeps 4 ps. The fb edges are taken from the phase integrator itself, at whole and half cycles of
fref·t + ψ, so the windows follow fb through the phase step and the N step.

On the working tree on top of bc36e0e, with the merged netlist, the run took 46,711 points at tt and 48,655 at ss
instead of 223,103, and 450 and 470 CPU seconds against 3013 and 2986 for today's deck on the same loaded machine.
Every fb edge stayed within 0.32 ps of today's run at tt. The figures are in the loop document, section CPU time.

## Falling reference edges

On the ring's 80n bias (commit cad218c) the tt settling run of the clean-clone sign-off run at 52c7e4d stopped with a time step too small at ref_in, under trap 75 ps after the second falling reference edge (6.06 ns) and under gear 21 ps into the run, so the loop rows had no value at tt. vwin's comparators decide on the reference's falling edge, and their latches regenerate after the guard's 60 ps window had already let the step grow. The guard now holds the step for 250 ps after each falling reference edge, as after a rising one, and keeps 60 ps after fb's falling edges. With it the tt deck ran to the end under trap (56,373 points), and in the sign-off run at b017e0b no corner needed the gear fallback.
