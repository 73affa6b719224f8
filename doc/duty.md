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

The band is chosen once per corner on the nominal (unseeded) netlist. A bisection over the 16 band codes at vctrl = VDD/2 finds the lowest band running at or above 5.0 GHz, and the bench takes whichever of it and the band below is nearer to 5.0 GHz. The stderr log names the band, its frequency at VDD/2, and whether it lies below or above 5.0 GHz. That takes four or five short runs. The chosen band must reach 5.0 GHz inside its tuning range, which the searches below check.

### Holding 5.0 GHz

A secant search on vctrl, bounded to the tuning range of 2/7 to 5/7 of VDD, finds the vctrl at which a part runs at 5.0 GHz. Every step of the search is a short transient of 13 cycles (2.6 ns), and the frequency of osc is taken over the whole cycles after the sixth. The first step of the nominal search assumes a gain of 0.8 of the frequency per volt. Each seed starts at the nominal vctrl, takes its first step with the nominal part's measured gain, and then continues by secant.

A search run counts as on target within 0.2%, and the duty run at that vctrl must then lie within 0.5% of 5.0 GHz. The ring's period still creeps by 0.1 to 0.2% after the short runs' window, so the seeds aim their short runs at 5.0 GHz times the ratio of the nominal part's short-run and duty-run frequencies (5.0034 GHz at tt, 5.0081 at ss, 5.0008 at ff in the runs below). A seed has at most five runs in all. A seed that does not reach 5.0 GHz within them, or whose target lies outside the tuning range of the chosen band, prints no figures and makes the bench exit non-zero after the remaining seeds have run.

### Duty

The duty run lasts 22 cycles of 5.0 GHz (4.4 ns). Duty and frequency are taken at VDD/2 over the 12 whole cycles from the first rising edge after 8 cycles (1.6 ns): duty at `clk_out` and at the stub's sink node, frequency at osc. Each cycle must hold exactly one falling edge between its two rising edges. Edges are the interpolated crossings of `scripts/measure.py`.

The output buffer's input stage is AC-coupled with a 2 ns bias time constant, and from a cold start it needs about 8 ns to centre on the clock (see the output buffer document, section Input stage). To avoid that cost on every run, the deck starts the coupling capacitor near its running charge. The ring's kick (ring0 low, ring1 high) leaves osc low at the operating point, and the buffer's input node a is held low with it by `.ic`. When the clock runs, osc and a both centre near mid-supply, so the capacitor's charge barely moves. With this start the duty at `clk_out` is within 0.1% of its settled value from the fifth cycle on, and drifts by about 0.05% across the measured window (tt, nominal part). Holding osc itself at mid-supply gave the same settling, but then the operating point failed on four of the first 23 seeded parts at tt and ff, once even with the latch held. With a held low none has failed so far.

### Time step and reruns

The decks use trap integration with a 2 ps maximum step, `chgtol=1e-16`, `noopiter` and `rshunt=1e9`, as the oscillator sweep does. On the nominal part at tt (band 11 at 0.35 V, 5.41 GHz, vco netlist 8bc4b3f5) a 1 ps step moved the duty at `clk_out` by 0.02%, the duty at the sink by 0.01% and the frequency by 0.04%. A run that reports a singular matrix or no operating point is repeated once with the buffer's master latch held low, because the latch is bistable at DC (see the note on the oscillator sweep and the buffer latch). A run that stops on a time step too small at 2 ps is repeated once at 1 ps. Any other failure, or a failure of the repeated run, fails the seed. CPU time counts every attempt.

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

All figures below come from the schematic netlists, bench `duty` run through `scripts/run_local.py`, one ngspice thread per run, with two benches sharing the machine. The `vco` netlist changed while the bench was developed, so every run names the sha256 of the `build/netlist/vco.spice` it used (the `vco` subcircuit in the run's concatenated netlist). Every run below used vco netlist c9779430fa7c (c9779430fa7caa705d8e177cf55b61f0989b5e9d5860916a3045f4e8879d66c4), with outbuf f81e75b2babb, prescaler dca8569ebb18 and `spice/clock_stub.sp` d65b23b2418d.

| Run | Folder | Seeds |
| --- | --- | --- |
| `run_local.py duty tt` | `build/run/duty/tt` | 1 to 10 |
| `run_local.py duty ss` | `build/run/duty/ss` | 1 to 10 |
| `run_local.py duty ff` | `build/run/duty/ff` | 1 to 10 |
| `run_local.py duty ss_wire2` | `build/run/duty/ss_wire2` | 1 to 10 |
| `run_local.py duty tt --seeds 100` | `build/run/duty/tt__seeds100` | 1 to 100 |
| `run_local.py duty ss --seeds 100` | `build/run/duty/ss__seeds100` | 1 to 100 |

### Band and nominal part

| Corner | Band | At VDD/2 (GHz) | Nominal vctrl (V) | Nominal duty at clk_out (%) | At the sink (%) | Short runs aim at (GHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10 | 5.228, above | 0.3019 | 50.16 | 49.95 | 5.0034 |
| ss | 11 | 4.966, below | 0.3409 | 49.43 | 48.94 | 5.0081 |
| ff | 7 | 5.065, above | 0.3539 | 50.30 | 50.18 | 5.0008 |
| ss_wire2 | 11 | 4.865, below | 0.3672 | 49.23 | 47.39 | 5.0080 |

### Sign-off seeds

`duty_pct`, the duty at `clk_out` (%):

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | 51.61 | 50.90 | 51.80 | 50.54 |
| 2 | 51.47 | 50.77 | 51.75 | 50.44 |
| 3 | 49.81 | 48.85 | 50.06 | 48.62 |
| 4 | no 5.0 GHz | 49.00 | 49.69 | 48.78 |
| 5 | 47.39 | 46.93 | 47.35 | 46.90 |
| 6 | 48.85 | 48.05 | 48.88 | 48.00 |
| 7 | 51.19 | 50.75 | 51.36 | 50.61 |
| 8 | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz |
| 9 | 48.41 | 48.10 | 48.38 | 48.09 |
| 10 | 48.28 | 47.54 | 48.13 | 47.56 |

`duty_sink_pct`, the duty at the stub's sink (%):

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | 51.42 | 50.43 | 51.67 | 49.34 |
| 2 | 51.29 | 50.30 | 51.62 | 49.24 |
| 3 | 49.59 | 48.34 | 49.95 | 46.49 |
| 4 | no 5.0 GHz | 48.53 | 49.57 | 46.77 |
| 5 | 47.19 | 46.40 | 47.24 | 43.89 |
| 6 | 48.62 | 47.53 | 48.77 | 45.52 |
| 7 | 51.00 | 50.29 | 51.24 | 49.45 |
| 8 | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz |
| 9 | 48.21 | 47.62 | 48.27 | 45.72 |
| 10 | 48.08 | 47.07 | 48.00 | 44.98 |

`vctrl_v` and `freq_ghz` of the duty run:

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | 0.2340 V, 5.0000 | 0.2877 V, 4.9991 | 0.2753 V, 5.0005 | 0.3139 V, 4.9992 |
| 2 | 0.4260 V, 5.0001 | 0.4452 V, 5.0069 | 0.5088 V, 4.9970 | 0.4723 V, 5.0039 |
| 3 | 0.4167 V, 5.0016 | 0.4402 V, 5.0050 | 0.4926 V, 5.0002 | 0.4674 V, 5.0043 |
| 4 | no 5.0 GHz | 0.2625 V, 5.0007 | 0.2304 V, 5.0043 | 0.2877 V, 5.0006 |
| 5 | 0.2468 V, 5.0008 | 0.2942 V, 5.0043 | 0.2932 V, 5.0004 | 0.3190 V, 5.0039 |
| 6 | 0.3184 V, 5.0000 | 0.3553 V, 5.0003 | 0.3750 V, 4.9981 | 0.3811 V, 5.0002 |
| 7 | 0.2395 V, 5.0001 | 0.2945 V, 5.0044 | 0.2721 V, 5.0005 | 0.3197 V, 5.0041 |
| 8 | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz | no 5.0 GHz |
| 9 | 0.2336 V, 5.0007 | 0.2837 V, 5.0004 | 0.2763 V, 5.0007 | 0.3119 V, 5.0103 |
| 10 | 0.3547 V, 4.9992 | 0.3782 V, 4.9975 | 0.4236 V, 4.9948 | 0.4049 V, 4.9974 |

Every duty that was measured lies inside 45 to 55%, from 46.90% (seed 5 at ss_wire2) to 51.80% (seed 1 at ff). The seeds move the duty together at every corner, so the spread comes from the devices' offsets and not from the corner, and seed 5 is the lowest everywhere. At ss_wire2 the doubled stub pulls the sink a further 1 to 3 points below `clk_out`, down to 43.89% on seed 5. The sink is not judged, but it shows that the tree would see less margin than the pin.

Seed 8 found no vctrl for 5.0 GHz in the nominal band at any corner, and seed 4 none at tt, so every one of the four runs exits non-zero. At the nominal vctrl seed 8 runs 14 to 22% below the nominal part (4.096 GHz at tt, 4.288 at ss, 3.969 at ff, 4.306 at ss_wire2), which the band's tuning range cannot make up (4.964, 4.817, 4.696 and 4.721 GHz at 5/7 of VDD). Seed 4 at tt runs 10% fast and still reaches 5.021 GHz at 2/7 of VDD. In the loop the band logic would move such a part to the next band, so these failures come from holding the band fixed per corner, and they show how far the ring's frequency moves with offsets.

### CPU time

| Corner | Nominal search (s) | Per seed, mean (s) | Per seed, range (s) | Runs per seed | Bench (s) | Wall time |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 32 | 16.0 | 7.4 to 20.7 | 2 to 4 | 192 | 3 min 13 s |
| ss | 30 | 15.7 | 7.8 to 26.3 | 2 to 4 | 186 | 3 min 11 s |
| ff | 40 | 21.0 | 8.3 to 28.4 | 2 to 4 | 249 | 4 min 15 s |
| ss_wire2 | 26 | 15.6 | 7.3 to 18.9 | 2 to 4 | 181 | 3 min 3 s |

A short run takes 3 to 5 s and a duty run 6 to 8 s. The failing seeds stop after two runs, so a corner where every seed passes takes about 4 minutes of CPU.

### 100 seeds

Seeds 1 to 100, same netlists as above. The first ten seeds gave the same figures as the sign-off runs.

| Figure | tt | ss |
| --- | --- | --- |
| Seeds with a 5.0 GHz run | 89 | 91 |
| `duty_pct` mean (%) | 50.02 | 49.28 |
| `duty_pct` sigma (%) | 1.22 | 1.22 |
| `duty_pct` min (%) | 47.04 (seed 92) | 45.79 (seed 92) |
| `duty_pct` max (%) | 52.29 (seed 15) | 51.69 (seed 75) |
| `duty_sink_pct` mean, sigma (%) | 49.81, 1.22 | 48.79, 1.23 |
| `duty_sink_pct` min to max (%) | 46.83 to 52.08 | 45.26 to 51.21 |
| `freq_ghz` range | 4.9916 to 5.0104 | 4.9904 to 5.0103 |
| No vctrl for 5.0 GHz in the band | 4, 8, 11, 18, 30, 51, 53, 55, 61, 80, 84 | 8, 11, 25, 80, 84 |
| Singular matrix in both runs | none | 37, 53, 63, 91 |
| CPU per seed, mean (range) (s) | 19.0 (7.9 to 54.2) | 19.6 (7.2 to 49.1) |
| Bench CPU (s), wall time | 1931, 32 min | 1983, 33 min |

Every measured seed is inside 45 to 55% at `clk_out`. At ss the lowest is seed 92 with 45.79%, 0.79 points from the limit. That is 2.8 sigma below the mean, so the ss margin is thin for a part count much beyond the sign-off seeds. Of the seeds without a 5.0 GHz run at tt, nine run too fast at 2/7 of VDD (up to 5.71 GHz) and two too slow at 5/7.

At ss, four seeds stopped on a singular matrix at a thermal node of one of the ring's p starving devices (`n.xvco.nsp0_3#t` or `nsp0_2#t`). The plain run reported no operating point, and the rerun with the latch held then reported this node, as the oscillator sweep had seen at ss in band 0. Over both runs 25 runs needed the latch held (5 at tt, 20 at ss), which is where the longest seeds' CPU time went.

## Open points

- The band is fixed per corner from the nominal part. With the present ring, 1 in 10 seeds at each corner (2 at tt) cannot reach 5.0 GHz in that band, so the bench fails at every corner on those seeds while every duty it measures passes. Choosing the band per seed, as the loop's band logic does, would measure them.
- At ss about 1 run in 50 finds no operating point either way and fails its seed (4 of 100 seeds). None of the sign-off seeds is affected, but a third fallback for the operating point is still missing.
- The stub's sink inverters carry no offsets, because the stub is outside the signoff netlist.
- The figures are from one `vco` netlist (c9779430fa7c). The ring's bias devices were being reworked for mismatch while these runs were made, so the bench must be run again on the final netlist.
