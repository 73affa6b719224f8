# The loop

The loop is hand-written SPICE in `spice/pll.sp`, above the twelve leaf cells. Subcircuit `pll` is the whole loop on
transistors. Subcircuit `pll_settle` keeps the reference buffer, detector, bias, pump, unity-gain buffer, filter and
forcing switches on transistors and puts the fitted oscillator and divider of `spice/behavioural.sp` in place of
`vco`, `prescaler`, `mcounter`, `scounter` and `outbuf`. The long nets (ref, fb, vctrl, osc) carry ten local wire
loads, and the output drives the clock-tree stub of `spice/clock_stub.sp`. The reference comes from a pulse source
with 30 ps edges through 200 Ω into `refbuf`.

## Why two runs

The whole loop on transistors (about 630 devices) costs 10.2 CPU seconds a simulated nanosecond at tt with a 2 ps
maximum step: 2692 s for 263 ns in `make loop CORNER=tt`. A first 10 ns run of `pll` from its operating point gave
11.2 s/ns. A settling run of 400 ns on transistors alone would therefore take about 70 minutes a corner, well over 30
minutes, so the loop bench uses the two runs that the specification allows:

| Run | What is on transistors | Length | What it gives |
| --- | --- | --- | --- |
| settling | refbuf, pfd, bias, cp, ugb, lpf, vforce | 400 ns from a 200 ps phase error, then 480 ns after N steps from 16 to 17 | `locked`, `static_phase_ps`, `spur_dbc`, `settle_phase_ns`, `settle_freq_ns` |
| ten cycles | every cell, with the stub | a pre-run to find the divider's own fb edges, then one aligned cycle and ten cycles with the pump on | `ten_count_ok`, `ten_sign_ok`, `power_mw` |

`locked` is 1 only when the settling run holds lock before and after the N step and the ten cycles show the right
count and the right sign. Both runs start from the same presets, which the bench derives from the corner's own
oscillator the way the calibration will: the band whose range holds 4.0 and 4.25 GHz nearest the middle of vctrl,
the vctrl that gives 4.0 GHz in a quadratic fit of that band, and the pump code that gives 12 MHz from the local
slope of the fit at that vctrl.

The fitted oscillator and divider integrate only the phase error against the reference, ψ' = f(vctrl)/N − fref, and
emit fb as a smooth square of sin(2π(fref·t + ψ)). Integrating the whole phase would leave ngspice's relative
tolerance at a fraction of a cycle after a hundred cycles.

In the ten-cycle run the reference is placed on the divider's own fb edges, 20 ps ahead, with the pump held off
until the detector has seen one aligned pair. Each cycle then counts the oscillator's edges between fb edges (16
every time) and checks that the filter's charge, C1·v(mid) + C2·v(vctrl), moved with the sign of that cycle's phase
error wherever the error exceeds 5 ps. vctrl alone is not enough, because the decaying kick of the last pulse on C2
can outweigh one cycle's integral step.

The transistor runs use a 2 ps maximum step. Over a 6 ns run of `pll` at tt from the same start, 1 ps and 2 ps
steps gave the same oscillator frequency within 0.02% and the same fb edges within 1 ps, at 0.54 of the CPU time.

## Lock criteria

The bench takes a loop as locked over a window of 40 reference cycles when every cycle has an fb edge, every
|t_fb − t_ref| is below 100 ps (2.5% of the reference period) and the mean fb frequency is within 0.1% of the
reference. The settling run is judged this way over the 40 cycles before the N step and over the last 40 cycles of
the record. Its static phase error is the mean offset over the 40 cycles before the step. After the phase error,
`settle_phase_ns` is the time to the last cycle whose offset from that static phase exceeds 10 ps. After the N
step, `settle_freq_ns` is the time to the last fb period that is off the reference period by more than 0.1%, which
is the relock of the specification taken cycle by cycle. The spur is the narrow-band FM sideband
of the ripple on vctrl at 250 MHz, 20·log10(Kvco·A/(2·fref)), with Kvco the local slope at the lock voltage.

## Swapping the blocks in

The loop was closed first with every block behavioural, and the blocks of the settling run were then swapped for
their transistor cells one at a time. These runs used the same fitted oscillator (4.0 GHz at 0.35 V, 3 GHz/V) and
pump code 17 at tt, with the settling deck of `benches/loop.py` (option `--behavioural` names the blocks to keep
behavioural) and an earlier run length of 400 ns after the N step. The sixth column is the time until the phase
stayed within 10 ps of its final value, the settling figure the bench printed then.

| Blocks on transistors | static_phase_ps | spur_dbc | settle_phase_ns | after N step, to 10 ps (ns) | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| none | −1.46 | −74.95 | 112 | 260 | 10 |
| refbuf | −1.17 | −74.15 | 108 | 260 | 21 |
| refbuf, pfd | −1.95 | −74.31 | 116 | 260 | 250 |
| and bias, cp | −0.35 | −74.27 | 120 | 260 | 820 |
| and ugb | −0.64 | −74.37 | 128 | 260 | 852 |
| and lpf | −0.64 | −74.37 | 128 | 260 | 892 |
| and vforce | −0.64 | −74.37 | 128 | 260 | 886 |

No swap moved the static phase error by more than 2 ps or the spur by more than 1 dB. The transistor pump is what
makes the run slow. It also made the run stop on "timestep too small" at the eighth reference edge until the deck
set `chgtol=1e-16` (see the design note "loop: settling run stops at the eighth reference edge"). With the buffer on transistors the phase settling time
grew from 120 to 128 ns. We have not looked into why.

## Running it

`make sim BENCH=loop CORNER=tt` runs the bench as signoff does. `make loop CORNER=tt` runs the whole loop on
transistors from a 100 ps phase error for 64 reference cycles and prints the output frequency, static phase error,
reference spur, power and CPU time. Its results are in the datasheet, section "The whole loop on transistors".

## CPU time

In the sign-off run in CI, each corner's settling run took 761 to 799 CPU seconds and its ten-cycle run 460 to
473, with about 3 minutes of oscillator sweeps for the presets before them. The whole sign-off run (vco and loop
at four corners) took 118 CPU minutes, 17.9 minutes on 8 cores, which is over the plan's 90 CPU minutes. It is kept
in `signoff/pending`.
