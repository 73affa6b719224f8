# Duty-cycle bench

The output clock must have a duty cycle of 45 to 55% at 5.0 GHz on every fixed mismatch seed at every corner. Bench `duty` checks this on the schematic with the ring and the output path together: the `vco` cell with the loop's own load on osc, and the output buffer driving the clock-tree stub. Each seeded part is held at 5.0 GHz by its own vctrl, as the loop would hold it, and the duty is read at `clk_out`, the buffer output and the IP's output pin. That value is the figure `duty.duty_pct`, judged by the rows duty_low and duty_high at tt, ss and ff and by their stretch rows at ss_wire2.

## Testbench

`benches/duty.py` is a command bench. It reads the corner from signoff's environment, runs the nominal part on the merged netlist of `scripts/netlists.py`, writes one seeded copy of the full netlist for each seed with the same module (10 mV sigma threshold offset on every device of every cell) and runs ngspice in the corner's run folder.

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

The band is chosen once per corner on the nominal (unseeded) netlist. A bisection over the 16 band codes at vctrl = VDD/2 finds the lowest band running at or above 5.0 GHz, and the bench takes whichever of it and the band below is nearer to 5.0 GHz. The stderr log names the band, its frequency at VDD/2, and whether it lies below or above 5.0 GHz. That takes four or five runs.

Offsets move a seeded ring's frequency by several percent, so a seed may not reach 5.0 GHz inside the tuning range of the nominal band. The loop's band search would go on to the next band for such a part, and the bench does the same: when the search below ends at a rail of the tuning range, the seed moves one band towards 5.0 GHz (up when it stayed below, down when above) and searches again, as many times as it needs. The steps must keep one direction. A seed that misses above in one band and below in the next has its target in the gap between them and fails, and so does a seed that runs out of bands. For example, a seed that stays below 5.0 GHz at the top of band 10 and again at the top of band 11 is measured in band 12.

### Holding 5.0 GHz

A secant search on vctrl, bounded to the tuning range of 2/7 to 5/7 of VDD, finds the vctrl at which a part runs at 5.0 GHz. Every run of the bench, band probes and search steps alike, is one transient of 10 cycles of 5.0 GHz (2 ns). A search run counts as on target within 0.3% of 5.0 GHz, which holds the duty within 0.015 point of its value at 5.0 GHz, since the duty moves by at most 0.05 point per percent of frequency. The first step of the nominal search assumes a gain of 0.8 of the frequency per volt. Each seed starts at the nominal vctrl with the nominal part's measured gain and continues by secant, with at most six runs in each band it tries. A seed that does not reach 5.0 GHz within them, or whose target lies outside the tuning range of the chosen band, prints no figures and makes the bench exit non-zero after the remaining seeds have run.

### Duty

Duty and frequency are taken at VDD/2 over the 5 whole cycles from the first rising edge after 3 cycles (0.6 ns): duty at `clk_out` and at the stub's sink node, frequency at osc. Each cycle must hold exactly one falling edge between its two rising edges. Edges are the interpolated crossings of `scripts/measure.py`.

A duty that is flat from the third cycle needs every run to start close to its running state (note "duty: the measured cycles came before the ring and the buffer had settled"). The band elements that are switched off start at the pumped levels that the oscillator bench uses (`vco_seeds.plate_levels`). The output buffer's coupling capacitor starts where the previous run of the same part found its running charge. When the capacitor holds that charge, the bias resistor carries no mean current, so the mean of node b equals the mean of node a over the measured cycles. Each run measures that gap, and the next run starts a higher by the gap divided by the gap's fall per mV of a's start, which each part measures from two of its runs (about 0.7 at ss, 0.6 at tt and 0.4 at ff). A duty figure is taken only from a run on target whose gap is within 1 mV, which holds the duty within 0.025 point of its settled value.

### Time step and reruns

The decks use trap integration with a 2 ps maximum step, `trtol=3`, `chgtol=1e-16`, `noopiter` and `rshunt=1e9`. With the default `trtol` ngspice holds a 2 ps step through the buffer's output edges, and the duty at `clk_out` then errs by up to 0.07 point against a 0.5 ps run (seeds 3 and 9 at ff). With `trtol=3` those runs stay within 0.025 point at tt, ss and ff, for 1 to 17% more time points (note "duty: a 2 ps step misplaces the buffer's output edges at ff"). The nominal part runs on the merged netlist of `netlists.nominal` and every seed on its own seeded copy of the full netlist.

Every run goes through the oscillator runs' ladder of starts (note "vco: operating points of seeded parts and of the hot, low-supply crossing"), and each part's runs begin at the start that served its run before. A run that reports a singular matrix or no operating point is repeated with the buffer's master latch held low, because the latch is bistable at DC, and then with the plain Newton iteration first as well, which clears the singular thermal nodes of the ring's starving devices. A run that stops on a time step too small at 2 ps is repeated once at 1 ps within the same start. Any other failure, or a failure at the last start, fails the seed. CPU time counts every attempt.

## Figures

For each seed that holds 5.0 GHz the bench prints, in seed order:

| Figure | Meaning |
| --- | --- |
| `duty_pct` | Duty at `clk_out` (%), judged 45 to 55 |
| `duty_sink_pct` | Duty at the stub's sink node (%) |
| `freq_ghz` | Frequency of osc in the settled run |
| `vctrl_v` | vctrl of the settled run |

The seed, band, number of runs and CPU time of each seed, the nominal search and the mean, sigma, minimum and maximum over the seeds go to stderr. `python3 benches/duty.py --seeds 100` runs seeds 1 to 100 instead of the ten sign-off seeds. Through `scripts/run_local.py duty tt --seeds 100` the run folder is `build/run/duty/tt__seeds100`.

## Results

Every figure here is from the schematic. The runs were made outside sign-off with `scripts/run_local.py duty CORNER` on the working tree on top of commit bc36e0e, with the cells of commit c75f1c5 (vco netlist fde3eca5, outbuf f81e75b2, prescaler dca8569e) and this version of the bench. The earlier figures are from bench `duty` at commit bc36e0e, run the same way in a clone of that commit. They equal those of the sign-off run at c75f1c5 at every corner.

### Band and nominal part

| Corner | Band | At VDD/2 (GHz) | Nominal vctrl (V) | Nominal duty at clk_out (%) | At the sink (%) | Gap gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10 | 4.901, below | 0.3752 | 50.08 | 49.83 | 0.57 |
| ss | 12 | 5.040, above | 0.3225 | 49.85 | 49.36 | 0.72 |
| ff | 7 | 4.834, below | 0.4104 | 50.24 | 50.12 | 0.41 |
| ss_wire2 | 12 | 4.923, below | 0.3520 | 49.61 | 47.92 | 0.70 (default) |

At ss_wire2 the nominal part's first settled run came from a at 0 V, so it measured no gain and the seeds began with 0.70.

### Sign-off seeds

`duty_pct`, the duty at `clk_out`, with `duty_sink_pct` at the stub's sink in brackets (%):

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | 49.64 (49.38) | 49.34 (48.84) | 49.78 (49.66) | 49.17 (47.32) |
| 2 | 50.93 (50.70) | 50.58 (50.11) | 50.86 (50.73) | 50.31 (49.01) |
| 3 | 47.56 (47.28) | 47.69 (47.17) | 47.41 (47.26) | 47.58 (44.98) |
| 4 | 51.06 (50.82) | 50.45 (49.95) | 51.58 (51.44) | 49.98 (48.49) |
| 5 | 49.51 (49.22) | 49.09 (48.56) | 49.77 (49.63) | 48.85 (46.77) |
| 6 | 51.23 (50.96) | 51.12 (50.60) | 51.34 (51.20) | 50.80 (49.60) |
| 7 | 50.24 (49.99) | 50.05 (49.56) | 50.43 (50.29) | 49.84 (48.30) |
| 8 | 49.18 (48.91) | 48.73 (48.22) | 49.36 (49.21) | 48.48 (46.27) |
| 9 | 52.24 (51.98) | 51.67 (51.19) | 52.58 (52.43) | 51.24 (50.32) |
| 10 | 49.73 (49.47) | 49.30 (48.82) | 50.20 (50.08) | 49.13 (47.29) |

Band, `vctrl_v` and `freq_ghz` (GHz) of the settled run:

| Seed | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| 1 | band 10, 0.4154 V, 5.0001 | band 12, 0.3488 V, 5.0061 | band 7, 0.4590 V, 5.0001 | band 12, 0.3770 V, 5.0026 |
| 2 | band 10, 0.3370 V, 4.9887 | band 12, 0.2949 V, 4.9947 | band 7, 0.3693 V, 4.9916 | band 12, 0.3233 V, 4.9983 |
| 3 | band 10, 0.3202 V, 4.9885 | band 12, 0.2788 V, 4.9957 | band 7, 0.3461 V, 4.9925 | band 12, 0.3082 V, 5.0008 |
| 4 | band 10, 0.4358 V, 5.0000 | band 12, 0.3789 V, 5.0000 | band 7, 0.4750 V, 5.0001 | band 12, 0.4104 V, 5.0089 |
| 5 | band 10, 0.3916 V, 5.0053 | band 12, 0.3390 V, 5.0036 | band 7, 0.4313 V, 5.0053 | band 12, 0.3671 V, 5.0015 |
| 6 | band 10, 0.3060 V, 5.0002 | band 12, 0.2687 V, 5.0043 | band 7, 0.3309 V, 5.0071 | band 12, 0.2990 V, 5.0088 |
| 7 | band 10, 0.4603 V, 5.0003 | band 12, 0.4044 V, 5.0000 | band 7, 0.5058 V, 5.0006 | band 12, 0.4326 V, 5.0002 |
| 8 | band 10, 0.4069 V, 5.0074 | band 12, 0.3552 V, 5.0028 | band 7, 0.4465 V, 5.0071 | band 12, 0.3840 V, 5.0000 |
| 9 | band 10, 0.3377 V, 4.9875 | band 12, 0.2898 V, 4.9918 | band 7, 0.3742 V, 4.9915 | band 12, 0.3184 V, 4.9972 |
| 10 | band 10, 0.4173 V, 5.0063 | band 12, 0.3605 V, 5.0005 | band 7, 0.4523 V, 5.0045 | band 12, 0.3901 V, 4.9982 |

| Corner | duty_pct, min to max (%) | At c75f1c5 (%) | Mean, sigma (%) | duty_sink_pct, min to max (%) | Runs a seed | Bench CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 47.56 to 52.24 | 47.41 to 52.40 | 50.13, 1.31 | 47.28 to 51.98 | 2 to 3 | 143 |
| ss | 47.69 to 51.67 | 47.43 to 51.96 | 49.80, 1.20 | 47.17 to 51.19 | 2 to 3 | 144 |
| ff | 47.41 to 52.58 | 47.33 to 52.64 | 50.33, 1.42 | 47.26 to 52.43 | 2 to 3 | 158 |
| ss_wire2 | 47.58 to 51.24 | 47.29 to 51.64 | 49.54, 1.11 | 44.98 to 50.32 | 2 to 3 | 112 |

Every seed holds 5.0 GHz in the nominal band and lies inside 45 to 55% at every corner, so rows duty_low and duty_high and their stretch rows are met. The least margin is 2.41 points (seed 3 at ff, 47.41%). The seeds move the duty together at every corner, so the spread comes from the devices' offsets and not from the corner. At ss_wire2 the doubled stub pulls the sink 0.9 to 2.6 points below `clk_out`, down to 44.98% on seed 3 (44.50% in the earlier bench). The sink is not judged, but the tree would see less margin than the pin.

### Against the earlier bench

Every seed's duty moved towards its settled value. At ss we also ran each seed for 120 cycles at the vctrl that the earlier bench had found, with its old start, and took the duty over cycles 70 to 110 (note "duty: the measured cycles came before the ring and the buffer had settled"). Those runs used a plain 2 ps step and ran 0.1 to 0.3% below 5.0 GHz.

| Seed | Earlier bench, ss (%) | Settled at its vctrl (%) | This bench (%) | Move | Against settled |
| --- | --- | --- | --- | --- | --- |
| 1 | 49.37 (48.88) | 49.33 (48.85) | 49.34 (48.84) | −0.04 | +0.002 |
| 2 | 50.71 (50.24) | 50.55 (50.09) | 50.58 (50.11) | −0.13 | +0.029 |
| 3 | 47.43 (46.94) | 47.64 (47.14) | 47.69 (47.17) | +0.26 | +0.045 |
| 4 | 50.62 (50.14) | 50.41 (49.94) | 50.45 (49.95) | −0.17 | +0.032 |
| 5 | 49.10 (48.58) | 49.09 (48.57) | 49.09 (48.56) | −0.01 | +0.005 |
| 6 | 51.37 (50.85) | 51.08 (50.58) | 51.12 (50.60) | −0.25 | +0.039 |
| 7 | 50.14 (49.66) | 50.03 (49.55) | 50.05 (49.56) | −0.09 | +0.025 |
| 8 | 48.70 (48.19) | 48.72 (48.22) | 48.73 (48.22) | +0.03 | +0.009 |
| 9 | 51.96 (51.48) | 51.63 (51.16) | 51.67 (51.19) | −0.28 | +0.042 |
| 10 | 49.28 (48.81) | 49.28 (48.81) | 49.30 (48.82) | +0.03 | +0.019 |

At the other corners the moves were, seed by seed from 1 to 10 (points):

| Corner | Moves of duty_pct |
| --- | --- |
| tt | −0.02, −0.08, +0.16, −0.11, +0.02, −0.09, −0.03, +0.02, −0.16, −0.04 |
| ff | −0.01, −0.03, +0.08, −0.06, +0.04, −0.07, −0.01, +0.05, −0.07, −0.02 |
| ss_wire2 | −0.04, −0.16, +0.29, −0.20, +0.03, −0.35, −0.11, +0.06, −0.40, +0.02 |

The moves are largest where the bias time constant is longest (ss and ss_wire2) and smallest at ff, where it is 1.3 ns. At tt, 120-cycle runs of seeds 3, 6 and 9 with the old start and a plain 2 ps step gave 47.48, 51.16 and 52.18%, and the plain 2 ps step alone had put seeds 3 and 9 0.05 and 0.04 point low against 0.5 ps runs (note "duty: a 2 ps step misplaces the buffer's output edges at ff").

The earlier bench took 262, 240 and 259 CPU seconds in ngspice at ss, tt and ff and 201 at ss_wire2, run on a machine with two to four other simulations. This bench took 144, 143, 158 and 112 seconds (`bench_cpu_s`, the bench process included) on the same machine, 0.55 to 0.61 of the earlier time. The nominal part took 12 to 26 s of it on 490 devices, against 30 to 42 s on 827 before, and a seed 8 to 23 s, against 15 to 36 s. The saving comes from runs of 10 cycles instead of 13 and 22, from one run kind instead of short runs and a duty run, and from each part keeping the start that served it.

### 100 seeds

Seeds 1 to 100 were run outside sign-off with `scripts/run_local.py duty CORNER --seeds 100`, at tt and ss on the working tree on top of commit bc36e0e and at ff on commit 6613da6 (the same bench and cells), one corner at a time. The first ten seeds gave the same figures as the table above. The ff run shared the machine with a whole sign-off run, and its seeds took about three times the CPU of the tt and ss ones.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Seeds with a 5.0 GHz run | 100 | 100 | 100 |
| `duty_pct` mean, sigma (%) | 49.91, 1.29 | 49.70, 1.11 | 50.06, 1.40 |
| `duty_pct` min (%) | 46.52 (seed 29) | 46.87 (seed 29) | 46.77 (seed 29) |
| `duty_pct` max (%) | 52.71 (seed 14) | 52.19 (seed 26) | 53.12 (seed 99) |
| `duty_sink_pct` mean, sigma (%) | 49.65, 1.30 | 49.20, 1.12 | 49.93, 1.40 |
| `duty_sink_pct` min to max (%) | 46.24 to 52.48 | 46.36 to 51.72 | 46.65 to 52.99 |
| `freq_ghz` range | 4.9875 to 5.0143 | 4.9886 to 5.0148 | 4.9881 to 5.0147 |
| Seeds that needed the next band | 6 (13, 28, 29, 53, 90, 97) | 1 (90) | 8 (12, 13, 28, 29, 53, 84, 90, 97) |
| Seeds not measured | none | none | none |
| CPU per seed, mean (range) (s) | 10.8 (7.2 to 25.3) | 10.8 (6.8 to 20.8) | 30.4 (11.6 to 79.1) |
| Bench CPU (s) | 1104 | 1097 | 3099 |

Every seed reached 5.0 GHz at all three corners, none needed two band steps, and every one lies inside 45 to 55%. The lowest, 46.52% at tt, lies 1.52 points inside the limit, and the limits lie 3.5 to 4.8 sigma from the mean (3.5 at ff on the high side, where seed 99 gives 53.12%). That is still a thin margin for a part count far beyond a few hundred, and the plan's aim of 1% sigma is not met.

## Open points

- The stub's sink inverters carry no offsets, because the stub is outside the signoff netlist.
- The duty sigma of 1.1 to 1.4% is above the 1% the plan aims at. The stage sources and ring inverters, single devices, set most of it (note "vco: band overlap lost to offsets in the ring's bias").
