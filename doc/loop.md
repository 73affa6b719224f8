# The loop

The loop is hand-written SPICE in `spice/pll.sp`, above the twelve leaf cells. Subcircuit `pll` is the whole loop on
transistors. Subcircuit `pll_settle` keeps the reference buffer, detector, bias, pump, unity-gain buffer, filter and
forcing switches on transistors and puts the fitted oscillator and divider of `spice/behavioural.sp` in place of
`vco`, `prescaler`, `mcounter`, `scounter` and `outbuf`. The long nets (ref, fb, vctrl, osc) carry ten local wire
loads, and the output drives the clock-tree stub of `spice/clock_stub.sp`. The reference comes from a pulse source
with 30 ps edges through 200 Ω into `refbuf`.

## Why three runs

The whole loop on transistors (about 630 devices) costs 10.2 CPU seconds a simulated nanosecond at tt with a 2 ps
maximum step: 2692 s for 263 ns in `make loop CORNER=tt`. A first 10 ns run of `pll` from its operating point gave
11.2 s/ns. A settling run of 400 ns on transistors alone would therefore take about 70 minutes a corner, well over 30
minutes, so the loop bench splits the work the way the specification allows, and adds a short check of the divider
at an odd N:

| Run | What is on transistors | Length | What it gives |
| --- | --- | --- | --- |
| settling | refbuf, pfd, bias, cp, ugb, lpf, vforce | 400 ns from a 200 ps phase error, then 480 ns after N steps from 16 to 17 | `static_phase_ps`, `spur_dbc`, `settle_phase_ns`, `settle_freq_ns`, its part of `locked` |
| ten cycles | every cell, with the stub | a pre-run to find the divider's own fb edges, then one aligned cycle and ten cycles with the pump on | `ten_count_ok`, `ten_sign_ok`, `ten_bounds_ok`, `osc_ghz_ten`, `ten_offset_ps`, `power_mw` |
| divider | prescaler, mcounter, scounter | two fb periods at N = 17 from 4.25 GHz and at N = 16 from 4.0 GHz | `divider_counts_ok` |

The three runs are independent and run in parallel threads, one ngspice process each (option `--jobs` sets how many
at once, 3 by default). The divider runs are short and are queued first, so even with two jobs they finish before
the ten-cycle run starts, and the settling run still sets the wall time.

`locked` is 1 only when every one of these holds:

| Input | Run | Condition |
| --- | --- | --- |
| settled | settling | locked over the 40 cycles before the N step and over the last 40 cycles of the record |
| `ten_count_ok` | ten cycles | 16 oscillator edges in every fb period, at least nine periods |
| `ten_sign_ok` | ten cycles | the filter's charge moved with the sign of the phase error in every judged cycle, no fb edge missing |
| `ten_bounds_ok` | ten cycles | oscillator within 0.5% of 4.0 GHz, every \|t_fb − t_ref\| within 100 ps, ten pairs |
| `divider_counts_ok` | divider | every counted period right at both N, and N = 17 among them |

An input that is not exactly 0 or 1 stops the bench instead of counting as either. The settling and ten-cycle runs
start from the same presets, which the bench derives from the corner's own oscillator the way the calibration will:
the band whose range holds 4.0 and 4.25 GHz nearest the middle of vctrl, the vctrl that gives 4.0 GHz in a quadratic
fit of that band, and the pump code that gives 12 MHz from the local slope of the fit at that vctrl. The sweeps load
the oscillator with the real prescaler, output buffer and clock-tree stub, as the loop does, so the preset vctrl
should put the ring of the ten-cycle run at 4.0 GHz. `ten_bounds_ok` checks that it does, because a ring 2% slow
would still count 16 edges a period and show the right sign in ten cycles.

The divider check reuses the decks and counting of the divider bench (`benches/divider.py`). Its input is the rate
the oscillator runs at for that N in lock. N = 17 is the only case in the bench where S = 1, so a dead divide-by-3
path in the prescaler or a mode control stuck low shows there and nowhere else. The settling run has a fitted
divider, and the ten-cycle run divides by 16.

The fitted oscillator and divider integrate only the phase error against the reference, ψ' = f(vctrl)/N − fref, and
emit fb as a smooth square of sin(2π(fref·t + ψ)). Integrating the whole phase would leave ngspice's relative
tolerance at a fraction of a cycle after a hundred cycles.

In the ten-cycle run the reference is placed on the divider's own fb edges, 20 ps ahead, with the pump held off
until the detector has seen one aligned pair. Each cycle then counts the oscillator's edges between fb edges (16
every time) and checks that the filter's charge, C1·v(mid) + C2·v(vctrl), moved with the sign of that cycle's phase
error wherever the error exceeds 5 ps. vctrl alone is not enough, because the decaying kick of the last pulse on C2
can outweigh one cycle's integral step.

## Netlists and time steps

Every nominal run (the settling run, the ten-cycle run and its pre-run, the divider check and the model's block
runs) uses the merged netlist of `netlists.nominal`, in which each group of identical parallel devices is one
device with the fins summed (827 devices as 490). The seeds keep every parallel copy, since each copy carries its
own offset, and `netlists.seed_netlist` writes each seeded copy from the full netlist.

The settling run steps at 4 ps only where something switches. The fitted oscillator holds a step guard, a
Verilog-A device that drives nothing. The bench compiles it with OpenVAF into `settle/step_guard.osdi` and the deck
loads it with `pre_osdi`. Through `$bound_step` it sets the longest next step:

| Around | From | To | Step |
| --- | --- | --- | --- |
| a rising fb or reference edge | 60 ps before | 250 ps after | 4 ps |
| a falling fb or reference edge | 60 ps before | 60 ps after | 4 ps |
| the N step | 60 ps before | 60 ps after | 4 ps |
| anywhere else | | | up to the next window, at most 200 ps |

The fb edges are found from the phase integrator, at whole and half cycles of fref·t + ψ, so the windows follow fb
wherever the phase step and the N step take it. The 250 ps after a rising edge cover the detector's reset and the
end of the pump pulse after the later of the two edges. With the guard the run takes about 47,000 points instead
of 223,103. Without it the run stops at the first fb edge once the maximum step is above about 20 ps, and narrower
windows or a longer step inside them stopped or moved the figures (see the design note "loop: settling run stops at
the first fb edge with a longer time step").

The ten-cycle run keeps its 2 ps maximum step. Over a 6 ns run of `pll` at tt from the same start, 1 ps and 2 ps
steps gave the same oscillator frequency within 0.02% and the same fb edges within 1 ps, at 0.54 of the CPU time.
A 3 ps step took 0.79 of the CPU time at tt but moved the ten offsets by up to 3.6 ps, because the ring runs slower
at 3 ps than in the 2 ps sweeps that set the presets. The pre-run stops after 1.25 reference periods instead of 2.2,
since the alignment needs only the first fb edge after 0.3 ns, and the divider gives one within a period.

The zero-charge runs of the seeds step at most 40 ps (10 ps before). Their ref and fb edges come from sources, which
set breakpoints, so they need no guard. For seeds 1 and 4 at tt we ran 5, 10, 20 and 40 ps. The offsets stayed within
0.13 ps of each other, and the spurs within 0.8 dB, with 10 ps not lying between the others, so a seed's spur is good
to about 1 dB at any of these steps. Shorter blocks do not serve: one cycle a block instead of two moved the spur by
17 dB, because the ripple then still holds the previous block's pulses.

## Lock criteria

The bench takes a loop as locked over a window of 40 reference cycles when every cycle has an fb edge, every
|t_fb − t_ref| is below 100 ps (2.5% of the reference period) and the mean fb frequency is within 0.1% of the
reference. The settling run is judged this way over the 40 cycles before the N step and over the last 40 cycles of
the record. Its static phase error is the mean offset over the 40 cycles before the step. After the phase error,
`settle_phase_ns` is the time to the last cycle whose offset from that static phase exceeds 10 ps. After the N
step, `settle_freq_ns` is the time to the last fb period that is off the reference period by more than 0.1%, which
is the relock of the specification taken cycle by cycle. The spur is the narrow-band FM sideband
of the ripple on vctrl at 250 MHz, 20·log10(Kvco·A/(2·fref)), with Kvco the local slope at the lock voltage, taken
over 32 cycles that end two cycles before the step.

Only edges before the step (less a quarter period) go into the static phase, the first lock window and the phase
settling, and the second lock window must lie wholly after the step. A record too short for that, a missing fb
edge inside a window, or a phase that never leaves or never returns to its 10 ps band stops the bench with an error
instead of printing a figure.

The analysis takes plain lists of ref and fb edges (`settle_timing`) and the vctrl waveform (`settle_spur`), so
the same code serves the transistor record and the model's preset run, and the unit tests feed it written records
with known answers.

## Mismatch seeds

After the nominal runs the bench takes each fixed seed in turn (seeds 1 to 10, 10 mV sigma `delvtrand` on every device, `scripts/mismatch.py`) and finds the static phase error that the seeded part would settle to. A locked loop holds the fb offset at which the filter gets no net charge over a reference cycle. `pump_seeds.zero_charge` runs refbuf, pfd, bias, cp, ugb, lpf and vforce of the seeded netlist at the preset code and vctrl for fb offsets of −40, 0 and +40 ps, two cycles each, and interpolates the zero of the net charge. The detector's, pump's and buffer's offsets are all in that figure. The spur comes from the 250 MHz ripple of vctrl at that offset, with the preset Kvco. Each seed prints `static_phase_ps` and `spur_dbc` under the rows' own names after the settling run's, so every seed is judged. Each seeded netlist comes from `netlists.seed_netlist`.

## Results at tt

These figures are from the clean-clone sign-off run at commit 7e72dd7 (bench `loop` at tt, schematic), with the presets band 8, vctrl 0.368 V (Kvco 3.16 GHz/V) and pump code 16.

| Figure | Value | Run |
| --- | --- | --- |
| `static_phase_ps` | −1.27 | settling |
| `spur_dbc` | −74.85 | settling |
| `settle_phase_ns` | 132.0 | settling |
| `settle_freq_ns` | 196.1 | settling |
| `static_phase_ps`, seeds 1 to 10 | −1.47, +4.49, −8.97, −10.04, +0.03, −3.27, +0.47, −0.11, +2.72, −2.82 | zero-charge runs |
| `spur_dbc`, seeds 1 to 10 | −63.01 to −68.83 | zero-charge runs |
| `osc_ghz_ten` | 3.99967 | ten cycles |
| `ten_offset_ps` | 12.0 | ten cycles |
| `ten_count_ok`, `ten_sign_ok`, `ten_bounds_ok` | 1, 1, 1 | ten cycles |
| `power_mw` | 0.862 | ten cycles |
| `divider_counts_ok` | 1 (17, 17 and 16, 16 input cycles a period) | divider |
| `locked` | 1 | all |

The ring of the ten-cycle run ran 0.008% below 4.0 GHz, so the sweep with the real load predicts the loop's oscillator well inside the 0.5% bound. The fb offsets of the ten cycles rose from 8.4 to 12.0 ps and fell back to 11.2 ps. The seeds' spurs are 6 to 12 dB above the nominal part's, because a seeded pump's up and down pulses no longer cancel in time at the zero-charge offset.

To check that the divider check sees a broken swallow path, the N = 17 deck of the divider bench was run at tt with the prescaler's mode control tied to ground. It counted 16 and 16 input cycles a period, which gives `divider_counts_ok` = 0.

The same run then compared the model with the settling run: agree_phase_pct 9.10 and agree_freq_pct 2.05 (the model settled the phase step in 120 ns against 132 ns, and the N step in 192 ns against 196 ns).

## Agreement with the model

`agree_phase_pct` and `agree_freq_pct` are |model − transistors| / transistors × 100 of `settle_phase_ns` and
`settle_freq_ns`, the transistor settling run being the reference. The model's preset run starts from the same
band, pump code and vctrl, steps N from 16 to 17 at 400 ns and stops at 880 ns. Its ref and fb edges go through
`settle_timing` unchanged. Every parameter comes from the bench's own runs at the corner, so the comparison needs
no file from elsewhere and runs at ss_wire2 too:

| Part | Source |
| --- | --- |
| oscillator | the settling run's own quadratic fit of the chosen band on a 10 mV grid, and the other bands from the three-point band sweep (never reached by the preset case) |
| pump, detector, forcing taps | the pump, reset and vforce runs of `make blocks` (`scripts/blocks.py`), in a fourth job beside the settling run |
| divider | the divider check's counts of N = 16 and 17 at 4.0, 4.25 and 5.0 GHz; the other N hold −1, which the preset case never uses |
| filter | the lpf cell's values at the corner's spread, with the vctrl wire |
| start | the phase error that the transistor run's detector saw at its first edge pair (213.7 ps at tt, with refbuf's delay) |

A first version took the band from the nine sweep points by linear interpolation and started from 200 ps. That put
the model 0.8 mV above its own lock voltage and gave agree_phase_pct 30.3 at tt (see the note "Model against the
settling run").

The comparison runs only when the model driver, the block script and the built model are present. Otherwise the
bench says which are missing and prints neither figure, so the two rows have no value and fail. A model run that
fails is reported and treated the same way.

## Operating points

The transistor decks can report a singular matrix at their operating point, at a thermal node of mcounter (ss_wire2)
or in the output buffer's master latch, which is bistable at DC. Such a run is repeated once with the latch held at
0 V in the `.ic` line (`run_transistors`), and the second run must be clean. The latch follows oe within two
oscillator cycles, so the loop starts the same way.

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
transistors from a 100 ps phase error for 64 reference cycles (option `--whole-cycles` of `benches/loop.py` sets
another count, at least 38) and prints the output frequency, static phase error, reference spur, power and CPU time.
Its results are in the datasheet, section "The whole loop on transistors".

Sixty-four cycles are not enough for the filter's slow tail to die out. At ss, R1·C1 is 115 ns, and fb − ref was
still falling at the end of the record, from 110 ps at 20 ns to 8.1 ps at 264 ns, so a mean over the last cycles
would report the tail, not the static phase. The whole-loop run therefore fits the per-cycle offset, from the 17th
cycle on, to a + b·exp(−t/τ) and prints a as `static_phase_ps`, with τ as `static_fit_tau_ns` and the rms residual
as `static_fit_residual_ps`. τ is searched between 4 ns and the span of the fitted cycles, on a 25-point logarithmic
grid and then by 60 golden-section steps, with a and b by least squares at each τ. The run fails when the residual
exceeds 3 ps rms, or when the fit wants τ at its upper bound while the tail still moves by more than 3 ps over the
record, because then the record does not say where the phase settles.

The first 16 cycles (64 ns, five times 1/(2π·12 MHz)) are left out because the loop's fast response still shows in
them, and a single exponential cannot follow its undershoot. We checked the choice on a linear model of the loop
(pump, filter and oscillator gain of the presets, with a 100 ps start and frequency offsets of 0 and ±0.5 MHz, at
the tt and ss values of R1, C1 and C2). Fitted from the 17th cycle, a came within 0.5 ps of the model's static
phase in every case. From the ninth cycle it was up to 5.2 ps off, and at tt with no offset the fit failed.

A 30-cycle whole-loop run at tt (`scripts/run_local.py loop tt --whole --whole-cycles 30`, 127 ns, 674 CPU
seconds, fitted then from the ninth cycle) showed the same shape on transistors. The offset fell from 88.5 ps in
the first cycle to −1.3 ps by the 16th and then rose slowly to −0.5 ps at the end. Fitted from the ninth cycle, the
fit followed the fast decay (τ 8.5 ns) and gave −1.06 ps, missing the slow return. The same record fitted from the
17th cycle gave −0.12 ps with τ 52 ns and 0.08 ps rms. That is why the fit now starts at the 17th cycle and the
run needs at least 38 cycles.

A 40-cycle run at tt (`--whole-cycles 40`, 167 ns, about 900 CPU seconds) followed the same path and was still
rising at −0.05 ps in its last cycle. Its fit from the 17th cycle wanted τ at the 92 ns bound with 1.4 ps of tail
left over the record, which an earlier limit of 1 ps rejected. With the limit at 3 ps, the value of the residual
limit, the record gives a static phase of +0.76 ps (0.06 ps rms) and a spur of −71.4 dBc, and it was locked over
its last 20 cycles. The 64 cycles of `make loop` give the fit twice that span.

For the spur we remove the fitted tail from vctrl rather than take the last cycles as they are. With the offset
settling as b·exp(−t/τ), the fb frequency error, and with it vctrl's distance from its lock value, decays with the
same τ. The bench fits the per-cycle means of vctrl to v + c·exp(−t/τ) with τ from the phase fit, subtracts
c·exp(−t/τ) from the waveform and takes the spur over the last 16 cycles. A drift left in the waveform has a slope
across the window, and a slope projects onto the 250 MHz bin, so the last cycles alone would still mix the drift
into the spur. Removing it costs no simulation, where running until the tail has gone would cost about 10 CPU
seconds a nanosecond.

## CPU time

In the sign-off run of `.ci/run` on a clean clone at commit 7e72dd7, each corner's settling run took 1135 to 1187 CPU seconds, its ten-cycle run 429 to 506, the six divider cases 65 to 80, and the ten seeds 220 to 269 together, with 16 band decks and a nine-point fit for the presets before them (about 1000 CPU seconds more).

A run of the bench at ss on the working tree on top of commit 20c2105 (`scripts/run_local.py loop ss`, a lightly loaded machine, schematic) took 1608 CPU seconds in all (`bench_cpu_s`):

| Part | CPU (s) |
| --- | --- |
| band table (48 points) and fit (9 points), stepped, merged | 71 and 13 |
| settling run, merged, step guard | 358 |
| ten-cycle run with its pre-run, merged, 2 ps | 571 |
| divider cases | 175 |
| model's block runs | 57 |
| ten seeds' zero-charge runs | 27 to 46 a seed, 359 together |

It printed locked 1, static_phase_ps +1.88 (seeds −10.36 to +6.61), spur_dbc −67.53 (seeds down to −58.11), settle_phase_ns 124.02, settle_freq_ns 240.12, osc_ghz_ten 4.00168, ten_offset_ps 15.62, power_mw 1.161, agree_phase_pct 6.47 and agree_freq_pct 1.67. The sign-off run at c75f1c5 gave +2.08 ps (seeds −10.32 to +6.60), −67.45 dBc (seeds to −58.18), agree_phase_pct 9.69 and agree_freq_pct 1.67. agree_phase_pct moved by 3.2 points. Two things changed under it at once, the presets (the stepped band table reads band 10 about 0.55% lower, so the lock voltage moved by a few mV) and the settling run's step, and we have not run them apart, so the move is not yet split between them. The ten-cycle run is now the largest part, because the ring and divider on transistors hold a 2 ps step through the whole run. The whole sign-off run and its CPU time are in the datasheet, section CPU time.
