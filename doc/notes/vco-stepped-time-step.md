# vco: stepped runs at a larger time step

## What was seen

The ring's benches spent most of the sign-off's CPU. Every oscillator run stepped at most 2 ps, so a band 0 cycle at ss (0.92 ns) took 460 steps where the signal needs about 50, and every band of the sweep was a transient of its own with 11 cycles a point. A larger maximum step stopped. Scratch decks of the seeds' stepped run at ss, on the merged nominal netlist (working tree on top of bc36e0e, schematic, first three points of band 0 to band 2 at 2/7 of VDD, 19.4 ns), gave:

| Maximum step, options | Result | CPU (s) | Frequency against 1 ps |
| --- | --- | --- | --- |
| 1 ps | ran | 78 | |
| 2 ps | ran | 37 | within 0.001% |
| 5 ps | ran | 18 | 0.01 to 0.014% low |
| 10 ps | stopped at 0.95 ns, time step 1.25e-23 s at `xvco.vpv` | | |
| 10 ps, trtol 3 | ran | 17 | |
| 10 ps, trtol 1 | ran | 17 | 0.03 to 0.04% low |
| 10 ps, Gear integration | ran | 20 | |
| 20 ps, trtol 3 or Gear | stopped at 0.45 ns at `xvco.vpv` | | |
| 20 ps, trtol 1 | ran | 25 | 0.08% low |
| 10 ps, gmin 1e-10, abstol 1e-10 or itl4 50 | stopped at `xvco.vpv` | | |
| 10 ps, without the prescaler, the output buffer and the stub | ran | 3.2 | |

With the prescaler alone or the buffer and stub alone as load, the 10 ps run stopped again. So the stop needs the load cells, whose edges are sharp at any band, even though ngspice names the V-to-I's diode node. Newton fails there down to a 1e-23 s step, which points at the model's evaluation rather than at the ring's dynamics (note "vco: transient stops on a time step too small"). We did not find a circuit cause.

Between the edges of `osc` and of the load cells a slow band runs at the maximum step, and around each edge the step falls under 3 ps whatever the maximum. At band 0 and ss with a 6.2 ps maximum, about 620 of a point's 950 time points sit at the maximum and 200 are under 3 ps. The frequency error grows as the square of the maximum step over the period. Over all 32 band edges at ss, a 2 ps step was 0.074% low at band 15's top (64 steps a cycle) and a 5 ps step 0.40% low. Runs by band group at a fiftieth of the group's fastest period were 0.12 to 0.13% low at the top of each group, and at a sixtieth within 0.10%.

In those runs a step down in band settles within a cycle (0.03%), and after a vctrl step the bias settles within 0.02% in 0.25 ns. A step up does not settle for hundreds of cycles (note "vco: band edges read before the off elements' plates settled"). The ÷2 prescaler loads alternate cycles differently, so their periods differ by 0.02 to 0.03% at ss.

## Fix

`measure_points` in `scripts/vco_seeds.py` measures any list of (band, vctrl) points in one stepped transient for each band group (0 to 5, 6 to 10, 11 to 15). Each run begins at its highest band with the off plates preset, steps the bands down and runs the vctrl levels of each band up and down in turn. Its maximum step is a sixtieth of the fastest period it can meet, from the corner's estimate or, for the seeds, from the nominal part's measured frequencies. Above 3 ps the run takes trtol 3, and a run that still stops is repeated at 2 ps and then at 1 ps. Each point settles one cycle after a band step, at least 0.25 ns after a vctrl step and three cycles at the run's start, and is read over the next cycle. The windows are sized for a part 15% slower than the corner's estimate, or 12% slower than the nominal part for a seed, and the check of every window with its doubled-window rerun is kept. Each window keeps one spare cycle, because a point's first rise can come up to a period after its step.

Reading one cycle instead of two saved 23% of the Newton iterations and moved the worst error from 0.095% to 0.101% and the worst overlap from 0.04 to 0.10 point. Loosening reltol to 2e-3 cut a fifth of the iterations but made band 0 to band 5 at tt stop at 4.5 ps. A charge tolerance of 1e-15 instead of 1e-16 cut a quarter of the iterations in bands 0 to 5 at ss and doubled their error (0.09%). Gear integration took more iterations than trap at 7.5 ps (46,500 against 36,100) and was 0.24% low. None of these three was kept.

## Accuracy

Against 1 ps runs of the same 32 band edges (two-cycle reads, the same order and settling), nominal part on the merged netlist, schematic:

| Corner | Worst frequency error | Worst overlap error | Least overlap, 1 ps and bench settings |
| --- | --- | --- | --- |
| ss | 0.101% low (band 15 at 5/7 VDD) | 0.10 point | 10.25% and 10.23% |
| tt | 0.092% low | 0.06 point | 14.48% and 14.48% |

Against a copy that settles 40 cycles at its start, 8 after each band step and 3 ns after each vctrl step (2 ps, ss), the bench's settling moved no edge by more than 0.017% and no overlap by more than 0.02 point.

## Results

Bench `vco` through `scripts/run_local.py` at ss and ss_wire2 (run folders `build/run/vco/ss` and `build/run/vco/ss_wire2`, working tree on top of bc36e0e, schematic), nominal first and then seeds 1 to 10. The earlier figures are those of the datasheet (sections Oscillator bands and Doubled wire loads), where the nominal part came from the band sweep.

| Figure | ss before | ss now | ss_wire2 before | ss_wire2 now |
| --- | --- | --- | --- | --- |
| band_low_ghz, nominal; seeds | 1.089; 1.023 to 1.142 | 1.089; 1.023 to 1.142 | 1.089; 1.022 to 1.141 | 1.088; 1.022 to 1.141 |
| band_high_ghz, nominal; seeds | 7.906; 7.312 to 8.049 | 7.763; 7.307 to 8.047 | 7.605; 7.049 to 7.752 | 7.477; 7.045 to 7.748 |
| overlap_pct, nominal; seeds | 10.20 to 12.49; 9.13 to 14.85 | 10.23 to 12.71; 9.16 to 15.00 | 10.40 to 12.85; 9.30 to 15.15 | 10.44 to 13.04; 9.36 to 15.34 |

The nominal band 15 falls by 1.8% and 1.7%, because the sweep read it before the off plates had settled, and the nominal overlaps move by up to 0.2 point for the same reason. The seeds' figures move by less than 0.1% and 0.2 point. No seed pair is under 8%. No run at ss or ss_wire2 needed a second start, where every band of the earlier sweep at ss_wire2 had needed the last one.

| CPU (s) | Before | Now |
| --- | --- | --- |
| bench `vco` at ss, every run | about 3600 (60 CPU minutes, datasheet section CPU time) | 1448 |
| bench `vco` at ss_wire2 | 3803 on vco netlist 4bc11cc7 (note "vco: band overlap lost to offsets in the ring's bias") | 1408 |
| nominal band edges at ss (13 points a band, 16 bands before) | 965 to 1477 | 91 |
| one seed at ss, as the bench printed it | 80 to 170 | 125 to 142 |
| seed 1 at ss, before and now side by side | 387 | 118 |
| model's ring table at ss (16 bands, 6 points) | 672 (`model/params/ss.json`) | 215 |
| loop's band table at ss (16 bands, 3 points), side by side | 952 | 125 |
| loop's fit of band 10 at ss (9 points), side by side | 125 | 24 |

The machine ran 13 to 14 simulator processes on its 8 cores while these figures were taken, against fewer when the earlier ones were, so the same deck took two to three times the CPU seconds it did then. Run side by side, the earlier seeds' run of seed 1 took 387 s and the stepped runs 118 s, the sweep's chain of bands 0, 3, 6, 9, 12 and 15 for the model's table 323 s against 215 s for the whole table now, and the loop's band table and fit on the code at bc36e0e (every parallel copy, as that code ran them) 952 s and 125 s against 125 s and 24 s. The loop's fit gave band 10 at ss in both. The whole tuning curves of `vco --nominal` (208 points) took 584 s at tt and 618 s at ss_cold.
