# Window monitor (`vwin`)

`vwin` tells the logic every reference cycle whether vctrl has left the window in which the pump works well. It holds two clocked comparators that sample vctrl on the falling reference edge, one against 0.725 VDD and one against 0.275 VDD, and keeps each result in a set-reset latch until the next edge. vhi is high while vctrl sits above the upper threshold and vlo while it sits below the lower one. The logic uses them to step the band while locked and to report vctrl outside what tracking can correct. The cell sits on vctrl in every transistor run of the loop, so it must load vctrl and ref lightly and put little charge on the filter.

| Port | Direction | Meaning |
| --- | --- | --- |
| vctrl | inout | loop filter node, sensed through each comparator's own RC filter |
| ref | in | buffered reference, the comparators decide on its falling edge |
| vhi | out | high when vctrl was above 0.725 VDD at the last falling edge |
| vlo | out | high when vctrl was below 0.275 VDD at the last falling edge |
| vdd, vss | supply | |

## Thresholds

The thresholds are fractions of VDD set by a resistor ladder, so they follow the supply the way the pump's range does. They sit inside the pump's compliance range (code 17 within 10% of its current at VDD/2, up and down) with room for the comparator's offset, which our own row vwin_offset holds to 17 mV. The table gives the range on a fine vctrl ramp (the code-17 ramp deck of `scripts/blocks.py`, 0 to VDD over 4 µs, schematic) and the guard left at each threshold.

| Corner | Compliance range (mV) | Thresholds (mV) | Guard below 0.275 VDD (mV) | Guard above 0.725 VDD (mV) |
| --- | --- | --- | --- | --- |
| tt | 144.8 to 600.7 | 192.5, 507.5 | 47.7 | 93.2 |
| ss | 158.4 to 552.4 | 182.9, 482.1 | 24.5 | 70.2 |
| ff | 138.3 to 645.4 | 202.1, 532.9 | 63.9 | 112.5 |

The lower threshold is the tight one. At ss it keeps 24.5 mV, which still covers the 17 mV offset limit and the worst seeded offset found (−5.4 mV), but not the 42 mV guard aimed for. The upper threshold has at least 70 mV at every corner.

## Circuit

### Ladder and input filters

The ladder is 27.5k, 45k and 27.5k from vdd to vss, 100k in all, so it draws 7 µA at 0.7 V. Its taps, tap_hi and tap_lo, are the comparators' references. Each comparator senses vctrl through its own 100k and 100 fF (a 10 ns time constant at tt). The filter keeps the comparator's kickback off the loop filter and smooths the pump's ripple. Each tap also carries 100 fF, so that both inputs of a pair see the kick of one pair through the same capacitance. An earlier cell with one filter for both comparators had an 11.8 mV offset (note "vwin: one filter node for both comparators"). All resistors scale with rspread and all capacitors with cspread, which leaves the tap ratios alone.

### Comparators

Three inverters (1, 2 and 4 fins) turn ref into the comparators' clock, clk, which rises on the falling reference edge. Each comparator is a StrongARM latch. While clk is low, four 1-fin PMOS precharge the drains of the input pair and the latch's output nodes to VDD. When clk rises, a 4-fin tail switch turns on, the input pair pulls one side down faster, and the cross-coupled pair regenerates. The decision takes 32 to 105 ps over the corners (Results).

| Group | Devices a comparator | Why this size |
| --- | --- | --- |
| clock inverters (shared) | 1, 2 and 4 fins, lvt | 1 fin on ref keeps its load light, and 4 fins drive both tails and all precharge gates |
| tail switch | 1 × 4 fins, lvt | sets the comparator's current, and with it the decision time (105 ps at ss, the slowest) |
| input pair | 16 + 16 × 1 fin, slvt | every device has the same 10 mV sigma whatever its fins, so only copies average, and slvt because the lower pair's gates sit at 0.18 V at ss |
| latch | 4 + 4 NMOS and 4 + 4 PMOS × 1 fin, lvt | copies again, because the latch's offset adds to the pair's |
| precharge | 4 × 1 fin, lvt | the nodes have the whole 2 ns high phase to reset |
| set and reset inverters | 1 fin each, lvt | the same load on both output nodes (note "vwin: NAND latch loading the comparator's output nodes") |
| NOR2 set-reset latch | 1 fin, lvt | holds the result for the whole cycle |
| output inverter | 2 fins, lvt | drives the ten wire loads to the logic |

For the upper comparator vin_hi is on the left of the pair and tap_hi on the right, and for the lower one the two are swapped, so each set input means "outside the window". The cell has 140 devices, 52 once parallel copies are merged.

## Testbench (`vwin`)

`benches/vwin.py` is a command bench (`python3 scripts/run_local.py vwin CORNER`). Its nominal part also runs inside `make blocks` (`run_vwin` in `scripts/blocks.py`), which writes the model's `vwin` section. The seeded part also runs in the model bench (`vwin_offset_mv`). The reference comes from a pulse source with 30 ps edges through 200 Ω and `refbuf`, and every output carries one wire load. Every deck uses Gear integration of order 2 with trtol=1, and holds only the high node of each latch at the start (note "vwin: nominal runs at ss and ff").

The nominal part runs on the merged netlist.

1. Trip run. One cell a side. vctrl is held 10 mV below the threshold for ten cycles, ramps up 1 mV a cycle to 10 mV above it and comes back down on a grid shifted by half a step. The output is read 3 ns after each falling edge, and the trip of each pass is the middle of the two samples where it flips. The input filter lags the ramp by 2.5 mV at tt, in opposite directions on the two passes, so the trip is their mean. The kickback is the charge drawn from the ideal vctrl source in the half cycle after each edge, averaged over the last two held cycles. The run uses a 0.1 ns maximum step and goes again at 40 ps if it stops.
2. Search on the nominal part (the same deck as the seeds, below), which gives the trips seen from rest.
3. Decision run. Each output is driven both ways at 1 mV and 20 mV past the search's trip, each case in its own cell with its latch preset to the state it must leave. The decision time is from the falling edge of ref to the output crossing VDD/2, at a 2 ps maximum step.

The seeded part runs the search on each fixed seed (seeds 1 to 10, 10 mV sigma threshold offset on every device, every parallel copy kept). One cell is simulated with vctrl at VDD/2, and each comparator's input node is held on its own level by a current into it. That current has a feedback term (gain 40) in a window after each decision, which pulls the node onto the new level in a fraction of a nanosecond, and outside the window the node sees the cell's own filter. After each decision the level moves by 12, 6, 3 mV and so on, towards the trip. Seven decisions give a last step of 0.375 mV. Each seed starts its operating point from the nominal part's node voltages, a run that stops goes again at a 40 ps maximum step instead of 200 ps, and a seed that fails both raises (note "vwin: seeded trip search stopped or ran long"). The input node must sit within 50 µV of its level at every edge, and every output must be on a rail when it is read.

| Figure | Meaning |
| --- | --- |
| hi_v, lo_v | trip from the ramp, mean of the up and down passes |
| hi_ratio, lo_ratio | hi_v and lo_v over VDD, which the model's comparators use |
| decision_ps | slowest of the eight decision cases |
| kickback_fc | larger of the two sides' kick in the half cycle after the edge |
| vwin_offset_mv | abs(trip − threshold) of a seed, the larger side (the model bench prints the worst over the seeds) |

## Results

From the schematic, `python3 scripts/run_local.py vwin CORNER` at commit 7db168d, one corner at a time on a shared machine.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| hi trip, ramp (mV off 0.725 VDD) | −0.75 | −0.75 | −1.25 |
| lo trip, ramp (mV off 0.275 VDD) | +0.25 | +0.25 | +0.25 |
| hi and lo trip, search (mV off) | −0.125, −0.125 | −0.125, −0.125 | −0.125, −0.125 |
| up and down pass, hi (mV) | 509.26, 504.24 | 484.88, 477.87 | 533.63, 529.62 |
| decision_ps (slowest case) | 93.5 (lo, 1 mV) | 105.2 (lo, 1 mV) | 85.2 (lo, 1 mV) |
| vhi rising at 1 mV, 20 mV (ps) | 47.1, 41.5 | 63.2, 55.4 | 36.4, 32.1 |
| vlo falling at 1 mV, 20 mV (ps) | 93.5, 72.6 | 105.2, 84.8 | 85.2, 62.7 |
| kick in the half cycle, hi and lo (fC) | 0.078, 0.041 | 0.050, 0.029 | 0.143, 0.064 |
| net charge a cycle, hi and lo (fC) | 0.0059, 0.0035 | 0.0095, 0.0058 | 0.0015, 0.0010 |
| nominal runs, CPU (s) | 36.7 | 40.2 | 46.8 |

The ramp and the search differ by up to 1.125 mV (ff, hi). The ramp sees the comparator in continuous use, with the filter carrying the average kick current and the last decisions' history, while the search pulls the input node onto each level before it decides. Either is well inside the offset limit. The lower comparator is the slower one, because its pair runs at 0.19 V of gate voltage. The net charge a cycle, 0.01 fC at most, moves the loop's static phase by about 0.1 ps against the pump's 80 µA at ss.

Seeded offsets (trip minus threshold, mV) and the CPU seconds of each seed's search. The bench runs two seeds at a time, and on a loaded machine the CPU of the same run varies by up to a third.

| Seed | tt hi | tt lo | tt CPU | ss hi | ss lo | ss CPU | ff hi | ff lo | ff CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | +7.00 | +2.88 | 3.5 | +8.13 | +3.62 | 4.1 | +6.25 | +2.50 | 6.6 |
| 2 | −0.50 | −0.12 | 3.2 | −1.63 | −0.87 | 4.3 | −0.12 | −0.12 | 4.5 |
| 3 | +1.37 | −5.38 | 4.1 | −0.12 | −5.38 | 4.7 | +1.37 | −5.38 | 13.3 |
| 4 | +3.62 | +4.75 | 4.0 | +4.00 | +4.75 | 5.0 | +3.25 | +5.13 | 5.9 |
| 5 | +3.25 | +5.50 | 3.9 | +2.88 | +5.50 | 3.7 | +3.62 | +5.13 | 7.4 |
| 6 | −0.12 | −4.25 | 4.6 | −0.12 | −3.87 | 3.8 | −0.12 | −4.25 | 4.7 |
| 7 | +6.25 | −0.50 | 4.3 | +7.00 | −0.50 | 4.3 | +5.88 | −0.12 | 3.9 |
| 8 | +4.75 | +5.13 | 4.1 | +5.88 | +4.75 | 4.6 | +3.62 | +5.50 | 4.4 |
| 9 | −0.12 | +4.37 | 4.3 | −0.50 | +3.25 | 4.8 | −0.12 | +4.75 | 4.6 |
| 10 | −0.87 | +5.88 | 4.2 | −0.12 | +6.62 | 4.5 | −1.25 | +5.50 | 5.1 |
| worst abs | 7.00 | | 40.2 (all) | 8.13 | | 43.8 (all) | 6.25 | | 60.4 (all) |

Seed 3 at ff needed the second start (its CPU counts both). The nominal search added 1.5, 2.0 and 2.5 s. The same function one seed at a time, as the model bench calls it, gave the same offsets at tt, ss and ff, with 3.4 s a seed at tt and ss, 5.0 s at ff and 3.5 s at ss_wire2 on average (worst 8.13 mV at ss_wire2, as at ss). Every seed stays under half the 17 mV limit. The seeds lean positive, with a mean of +2.5 mV for hi and +1.8 mV for lo at tt.

## In the loop

vwin sits on vctrl in both transistor runs of bench `loop`. In the clean-clone sign-off run at commit 8b1f8f2 (schematic) the settling run gave:

| Figure | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| static phase (ps) | −1.95 | +2.30 | −2.39 | +3.40 |
| reference spur (dBc) | −69.07 | −67.01 | −65.67 | −66.37 |
| the same at commit e656563, without vwin and vpreset (ps, dBc) | −1.70, −75.06 | +1.88, −67.53 | −2.04, −88.37 | +3.31, −67.42 |

The spur rose most at ff, by 22.7 dB, and stays 33 dB inside the specification's −32 dBc. We take the comparators' kick on every falling reference edge to be the cause but have not separated it from the load of the preset DAC, which sits on vctrl in the same runs. The settling run at ss needed its gear fallback (note "Loop: the settling run stopped at its start with vwin on vctrl").

Apart from sign-off, `make loop CORNER=tt` (the whole loop on transistors from a phase error, with vwin and vpreset on vctrl) at commit 191e2be locked at 3.99993 GHz with a fitted static phase of 0.017 ps, a spur of −67.77 dBc and 1.473 mW, in 1397 CPU s on a machine shared with other runs. On the same machine a 20 ns piece of its deck took 118 s with vpreset and 103 s without.

## Limits and open points

- At ss the lower threshold keeps only 24.5 mV from the edge of the pump's compliance range (Thresholds). At 0.30 VDD it would keep about 41 mV there, at the cost of a narrower window.
- The lower threshold, 0.275 VDD, sits below the model's 2/7 VDD compliance rule, so a lock that tracks down to it runs the pump 7.5 mV below that rule at tt.
- The offsets come from ten seeds, which give a sigma only to about ±25%.
