# Duty-cycle bench

The output clock must have a duty cycle of 45 to 55% at 5.0 GHz on every fixed mismatch seed at every corner. Bench `duty` checks this on the schematic with the ring and the output path together: the `vco` cell with the loop's own load on osc, and the output buffer driving the clock-tree stub. Each seeded part is held at 5.0 GHz by its own vctrl, as the loop would hold it, and the duty is read at `clk_out`, the buffer output and the IP's output pin. That value is the figure `duty.duty_pct`, judged by the rows duty_low and duty_high at tt, ss and ff and by their stretch rows at ss_wire2.

## Testbench

`benches/duty.py` is a command bench. It reads the corner from signoff's environment, writes one seeded copy of the netlist for each seed with `scripts/mismatch.py` (10 mV sigma threshold offset on every device of every cell) and runs ngspice in the corner's run folder.

| Part | In the deck |
| --- | --- |
| `vco` | From the seeded netlist, band lines from DC sources at the rails (thermometer code, line k high for every k at or above the band code) |
| vctrl | A DC source through 2 kOhm (times rspread) with cwire on the node. vctrl drives only a gate, so the node sits at the source voltage |
| osc load | The prescaler with mc low and cwire on its output, the output buffer with oe high, and 10 cwire for the long osc net, as in the oscillator sweep |
| `clk_out` | Output buffer into the clock-tree stub of `spice/clock_stub.sp` |
| Supplies | The ring on vdd, the prescaler, buffer and stub on their own source at the same voltage (as in the oscillator sweep, to keep the ring's current apart) |

The stub's four sink inverters are in `spice/clock_stub.sp`, outside the signoff netlist, so they carry no offsets. Every device of `vco`, `prescaler` and `outbuf` does.

## Method

### Band

The band is chosen once per corner on the nominal (unseeded) netlist. A bisection over the 16 band codes at vctrl = VDD/2 finds the lowest band running at or above 5.0 GHz, and the bench takes whichever of it and the band below is nearer to 5.0 GHz. The stderr log names the band, its frequency at VDD/2, and whether it lies below or above 5.0 GHz. That takes four or five short runs.

Offsets move a seeded ring's frequency by several percent, so a seed may not reach 5.0 GHz inside the tuning range of the nominal band. The loop's band search would go on to the next band for such a part, and the bench does the same: when the search below ends at a rail of the tuning range, the seed moves one band towards 5.0 GHz (up when it stayed below, down when above) and searches again, as many times as it needs. The steps must keep one direction. A seed that misses above in one band and below in the next has its target in the gap between them and fails, and so does a seed that runs out of bands. For example, a seed that stays below 5.0 GHz at the top of band 10 and again at the top of band 11 is measured in band 12.

### Holding 5.0 GHz

A secant search on vctrl, bounded to the tuning range of 2/7 to 5/7 of VDD, finds the vctrl at which a part runs at 5.0 GHz. Every step of the search is a short transient of 13 cycles (2.6 ns), and the frequency of osc is taken over the whole cycles after the sixth. The first step of the nominal search assumes a gain of 0.8 of the frequency per volt. Each seed starts at the nominal vctrl, takes its first step with the nominal part's measured gain, and then continues by secant.

A search run counts as on target within 0.2%, and the duty run at that vctrl must then lie within 0.5% of 5.0 GHz. The ring's period still creeps by 0.1 to 0.2% after the short runs' window, so the seeds aim their short runs at 5.0 GHz times the ratio of the nominal part's short-run and duty-run frequencies (5.0034 GHz at tt, 5.0081 at ss, 5.0008 at ff in the runs below). A seed has at most five runs in each band it tries. A seed that does not reach 5.0 GHz within them, or whose target lies outside the tuning range of the chosen band, prints no figures and makes the bench exit non-zero after the remaining seeds have run.

### Duty

The duty run lasts 22 cycles of 5.0 GHz (4.4 ns). Duty and frequency are taken at VDD/2 over the 12 whole cycles from the first rising edge after 8 cycles (1.6 ns): duty at `clk_out` and at the stub's sink node, frequency at osc. Each cycle must hold exactly one falling edge between its two rising edges. Edges are the interpolated crossings of `scripts/measure.py`.

The output buffer's input stage is AC-coupled with a 2 ns bias time constant, and from a cold start it needs about 8 ns to centre on the clock (see the output buffer document, section Input stage). To avoid that cost on every run, the deck starts the coupling capacitor near its running charge. The ring's kick (ring0 low, ring1 high) leaves osc low at the operating point, and the buffer's input node a is held low with it by `.ic`. When the clock runs, osc and a both centre near mid-supply, so the capacitor's charge barely moves. With this start the duty at `clk_out` is within 0.1% of its settled value from the fifth cycle on, and drifts by about 0.05% across the measured window (tt, nominal part). Holding osc itself at mid-supply gave the same settling, but then the operating point failed on four of the first 23 seeded parts at tt and ff, once even with the latch held. With a held low, the failures left are those at the ring's thermal nodes (section 100 seeds).

### Time step and reruns

The decks use trap integration with a 2 ps maximum step, `chgtol=1e-16`, `noopiter` and `rshunt=1e9`, as the oscillator sweep does. On the nominal part at tt (band 11 at 0.35 V, 5.41 GHz, vco netlist 8bc4b3f5) a 1 ps step moved the duty at `clk_out` by 0.02%, the duty at the sink by 0.01% and the frequency by 0.04%.

Every run goes through the oscillator runs' ladder of starts (note "vco: operating points of seeded parts and of the hot, low-supply crossing"). A run that reports a singular matrix or no operating point is repeated with the buffer's master latch held low, because the latch is bistable at DC (see the note on the oscillator sweep and the buffer latch), and then with the plain Newton iteration first as well, which clears the singular thermal nodes of the ring's starving devices. The duty runs have no nominal guess, because they run at other bands and control voltages than the point the guess comes from. A run that stops on a time step too small at 2 ps is repeated once at 1 ps within the same start. Any other failure, or a failure at the last start, fails the seed. CPU time counts every attempt.

## Figures

For each seed that holds 5.0 GHz the bench prints, in seed order:

| Figure | Meaning |
| --- | --- |
| `duty_pct` | Duty at `clk_out` (%), judged 45 to 55 |
| `duty_sink_pct` | Duty at the stub's sink node (%) |
| `freq_ghz` | Frequency of osc in the duty run |
| `vctrl_v` | vctrl of the duty run |

The seed, band, number of runs and CPU time of each seed, the nominal search and the mean, sigma, minimum and maximum over the seeds go to stderr. `python3 benches/duty.py --seeds 100` runs seeds 1 to 100 instead of the ten sign-off seeds. Through `scripts/run_local.py duty tt --seeds 100` the run folder is `build/run/duty/tt__seeds100`.

## Results

The sign-off figures come from the clean-clone CI run of `signoff run signoff/pll.toml` at commit 7e72dd7 (bench `duty`, schematic, vco netlist 8bc4b3f5, outbuf f81e75b2, prescaler dca8569e). The 100-seed runs were made outside sign-off on the same netlists with `scripts/run_local.py duty tt --seeds 100` and `... ss --seeds 100` at commit 538800c, whose cells and bench are those of the CI run. Every figure is from the schematic.

### Band and nominal part

| Corner | Band | At VDD/2 (GHz) | Nominal vctrl (V) | Nominal duty at clk_out (%) | At the sink (%) | Short runs aim at (GHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10 | 4.869, below | 0.3836 | 50.14 | 49.94 | 5.0036 |
| ss | 12 | 5.027, above | 0.3258 | 49.94 | 49.45 | 5.0107 |
| ff | 7 | 4.815, below | 0.4157 | 50.30 | 50.18 | 5.0009 |
| ss_wire2 | 12 | 4.910, below | 0.3555 | 49.71 | 48.11 | 5.0103 |

### Sign-off seeds

`duty_pct`, the duty at `clk_out`, with `duty_sink_pct` at the stub's sink in brackets (%):

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | 49.22 (49.02) | 49.23 (48.73) | 48.99 (48.86) | 48.99 (47.06) |
| 2 | 52.67 (52.47) | 52.29 (51.83) | 53.19 (53.05) | 51.94 (51.39) |
| 3 | 51.36 (51.16) | 50.88 (50.39) | 51.66 (51.54) | 50.61 (49.39) |
| 4 | 50.87 (50.66) | 50.12 (49.63) | 51.09 (50.97) | 49.79 (48.24) |
| 5 | 51.34 (51.14) | 51.24 (50.74) | 51.21 (51.09) | 51.02 (49.94) |
| 6 | 51.11 (50.90) | 51.11 (50.59) | 51.14 (51.02) | 50.95 (49.86) |
| 7 | 49.46 (49.25) | 49.35 (48.85) | 49.69 (49.58) | 49.20 (47.37) |
| 8 | 51.88 (51.66) | 51.19 (50.70) | 52.19 (52.07) | 50.90 (49.80) |
| 9 | 48.66 (48.44) | 48.15 (47.67) | 48.67 (48.55) | 48.11 (45.79) |
| 10 | 49.21 (48.99) | 49.30 (48.83) | 49.45 (49.34) | 49.28 (47.54) |

Band, `vctrl_v` and `freq_ghz` (GHz) of the duty run:

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | band 10, 0.4609 V, 5.0008 | band 12, 0.3928 V, 5.0015 | band 7, 0.5080 V, 5.0006 | band 12, 0.4214 V, 5.0015 |
| 2 | band 10, 0.2822 V, 4.9999 | band 12, 0.2424 V, 4.9995 | band 7, 0.2964 V, 5.0010 | band 12, 0.2683 V, 4.9997 |
| 3 | band 10, 0.4100 V, 4.9999 | band 12, 0.3693 V, 4.9995 | band 7, 0.4253 V, 4.9999 | band 12, 0.3949 V, 4.9998 |
| 4 | band 10, 0.2613 V, 5.0014 | band 12, 0.2281 V, 5.0005 | band 7, 0.2727 V, 5.0016 | band 12, 0.2597 V, 4.9997 |
| 5 | band 10, 0.2920 V, 5.0001 | band 12, 0.2517 V, 4.9982 | band 7, 0.3091 V, 5.0000 | band 12, 0.2795 V, 4.9986 |
| 6 | band 10, 0.4334 V, 5.0047 | band 12, 0.3719 V, 5.0033 | band 7, 0.4718 V, 5.0053 | band 12, 0.4017 V, 5.0032 |
| 7 | band 10, 0.3163 V, 5.0032 | band 12, 0.2778 V, 5.0033 | band 7, 0.3358 V, 4.9997 | band 12, 0.3070 V, 5.0027 |
| 8 | band 10, 0.4843 V, 4.9998 | band 12, 0.4154 V, 4.9987 | band 7, 0.5250 V, 4.9927 | band 12, 0.4484 V, 4.9986 |
| 9 | band 10, 0.2735 V, 5.0078 | band 12, 0.2459 V, 5.0009 | band 7, 0.2798 V, 5.0007 | band 12, 0.2679 V, 5.0016 |
| 10 | band 10, 0.4933 V, 5.0026 | band 12, 0.3995 V, 5.0008 | band 8, 0.3888 V, 5.0003 | band 12, 0.4380 V, 5.0005 |

| Corner | duty_pct, min to max (%) | Mean, sigma (%) | duty_sink_pct, min to max (%) | CPU per seed (s) | Bench CPU (s) |
| --- | --- | --- | --- | --- | --- |
| tt | 48.66 to 52.67 | 50.58, 1.34 | 48.44 to 52.47 | 14.8 to 23.9 | 209 |
| ss | 48.15 to 52.29 | 50.29, 1.26 | 47.67 to 51.83 | 16.3 to 23.7 | 221 |
| ff | 48.67 to 53.19 | 50.73, 1.47 | 48.55 to 53.05 | 16.6 to 41.7 | 268 |
| ss_wire2 | 48.11 to 51.94 | 50.08, 1.18 | 45.79 to 51.39 | 13.0 to 25.8 | 189 |

Every seed holds 5.0 GHz and lies inside 45 to 55% at every corner, so rows duty_low and duty_high and their stretch rows are met. The least margin is 1.81 points (seed 2 at ff, 53.19%). The seeds move the duty together at every corner, which shows that the spread comes from the devices' offsets and not from the corner. Seed 10 at ff needed the band above the nominal one. At ss_wire2 the doubled stub pulls the sink 0.5 to 2.3 points below `clk_out`, down to 45.79% on seed 9. The sink is not judged, but the tree would see less margin than the pin.

### 100 seeds

| Figure | tt | ss |
| --- | --- | --- |
| Seeds with a 5.0 GHz run | 92 | 90 |
| `duty_pct` mean, sigma (%) | 50.10, 1.40 | 49.89, 1.27 |
| `duty_pct` min (%) | 46.61 (seed 56) | 46.72 (seed 30) |
| `duty_pct` max (%) | 53.43 (seed 64) | 53.05 (seed 83) |
| `duty_sink_pct` mean, sigma (%) | 49.89, 1.40 | 49.39, 1.28 |
| `duty_sink_pct` min to max (%) | 46.40 to 53.21 | 46.23 to 52.58 |
| `freq_ghz` range | 4.9920 to 5.0097 | 4.9874 to 5.0096 |
| Seeds that needed the next band | 24 | 17 |
| Seeds that needed two bands, not measured | 13, 29, 37, 41, 57, 78, 90, 92 | 78 |
| Seeds without an operating point, not measured | none | 16, 23, 38, 45, 63, 72, 79, 82, 93 |
| CPU per seed, mean (range) (s) | 17.4 (10.8 to 31.7) | 17.9 (6.6 to 32.6) |
| Bench CPU (s) | 1770 | 1812 |

The first ten seeds gave the same figures as the sign-off run. Every measured seed is inside 45 to 55%. The lowest, 46.61% at tt, is 2.5 sigma below the mean, and the limits lie 3.6 to 3.9 sigma from the mean at tt and ss. That is a thin margin for a part count far beyond a few hundred, and the plan's aim of 1% sigma is not met.

Eight seeds at tt and one at ss run so far from the nominal part (up to 17% slow at the top of the nominal band) that they reach 5.0 GHz only two bands away, and the bench then allowed one step. In the loop the band search would simply choose that band. At ss, nine seeds stopped on a singular matrix at a thermal node of a p starving device (`n.xvco.nsp0_*#t`, once at osc) in both of their starts. The oscillator sweep now has a third start for that case, with the plain Newton iteration first (note "vco: operating points of seeded parts and of the hot, low-supply crossing"), which the duty bench did not have then. Both are in the bench now (sections Band and Time step and reruns).

### Ring with the degenerated V-to-I mirror

The ring's bias has since changed (4 kΩ sources on the V-to-I mirror and split bias diodes, note "vco: band overlap lost to offsets in the ring's bias"). Bench `duty` was run again at tt on it, outside sign-off, with `scripts/run_local.py`'s environment in a run folder of its own (vco netlist 4bc11cc7, the other cells as above, this version of the bench). Every figure is from the schematic.

| Seed | `duty_pct` (`duty_sink_pct`) (%) | Band, `vctrl_v`, `freq_ghz` (GHz) |
| --- | --- | --- |
| 1 | 49.66 (49.44) | band 10, 0.4130 V, 5.0058 |
| 2 | 51.00 (50.80) | band 10, 0.3365 V, 4.9975 |
| 3 | 47.42 (47.21) | band 10, 0.3203 V, 5.0011 |
| 4 | 51.17 (50.97) | band 10, 0.4326 V, 5.0000 |
| 5 | 49.49 (49.29) | band 10, 0.3880 V, 5.0020 |
| 6 | 51.34 (51.13) | band 10, 0.3034 V, 5.0004 |
| 7 | 50.30 (50.10) | band 10, 0.4572 V, 5.0000 |
| 8 | 49.17 (48.95) | band 10, 0.4026 V, 5.0006 |
| 9 | 52.40 (52.20) | band 10, 0.3365 V, 4.9960 |
| 10 | 49.77 (49.56) | band 10, 0.4123 V, 4.9972 |

The nominal part took band 10 (4.916 GHz at VDD/2, below), held 5.0030 GHz at 0.3713 V with a duty of 50.16% at `clk_out` and 49.95% at the sink, and the short runs aimed at 5.0034 GHz. Over the seeds `duty_pct` runs from 47.42 to 52.40% (mean 50.17%, sigma 1.40%), every seed inside 45 to 55%, with 2.58 points of margin at seed 3. Every seed held 5.0 GHz in the nominal band in three or four runs, and no run needed a second start. The bench took 167 CPU seconds. The spread is that of the earlier bias (sigma 1.34%), but the seeds are ordered differently, because the new devices in the cell change the offsets drawn for every device after them. The 100-seed runs and the other corners were not repeated on this ring. With the bias chain later scaled to eight times its current (vco netlist fde3eca5, same ratios and devices) the same run at tt gave 47.41 to 52.40% (nominal 50.18%), every seed within 0.04 points of the table above.

## Open points

- The 100-seed figures above come from the earlier ring and the earlier bench, which allowed one band step and two starts a run. The bench now goes on for seeds like those that needed two bands (8 at tt, 1 at ss) or had no operating point (9 at ss), but the 100-seed runs have not been repeated, so whether every seed now reaches 5.0 GHz is not known.
- The stub's sink inverters carry no offsets, because the stub is outside the signoff netlist.
- The duty sigma of 1.3 to 1.4% is above the 1% the plan aims at. The stage sources and ring inverters, single devices, set most of it (note "vco: band overlap lost to offsets in the ring's bias").
