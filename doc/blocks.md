# Block parameters for the model

The real-number model in `model/` describes every analog block by an equation, and the numbers in those equations come from the transistor schematics at one corner. `make blocks CORNER=x` runs the benches below on the corner's netlists and writes `model/params/x.json`. The first key of that file, `generated_by`, names the generator and the commit it ran from, with `+changes` when the tree differed from that commit.

```
make blocks CORNER=tt
```

runs `scripts/blocks.py --corner tt --write-params`. That runs the command bench `benches/blocks.py` through `scripts/run_local.py`, so the corner reaches it exactly as signoff would hand it over, and then copies `build/run/blocks/tt/params.json` into `model/params/tt.json` with the stamp. Inside signoff the model bench calls `measure_all` itself and leaves the same file in `$SIGNOFF_DIR`.

## What is measured

Every measurement is a run of ngspice on the transistor cells. No seed is applied here, so every run uses the merged netlist of `scripts/netlists.py`, in which each group of identical parallel devices is one device with the fins summed (827 devices become 490). The runs go to a pool of three ngspice processes, longest first, and the CPU time of each part is printed at the end.

The oscillator is measured with its real load on `osc` (prescaler, output buffer and the clock-tree stub) by the same stepped runs as the vco bench (`measure_points` in `scripts/vco_seeds.py`). Each band is measured at six control voltages: 30 mV outside both ends of the tuning range (2/7 and 5/7 of VDD), the three force taps (0.4, 0.5 and 0.6 of VDD) and 0.3 of VDD, where the V-to-I bends most. The bands go in three chains of neighbours (0 to 5, 6 to 10 and 11 to 15), one transient each, which begins in the chain's highest band with the off elements' plates preset to their settled level and steps down through the chain's bands, running the six voltages up and down in turn. Each chain has its own maximum step, a sixtieth of the fastest period it can meet, and each point is read over one cycle after one cycle of settling (note "vco: stepped runs at a larger time step").

The pump has a copy of bias, cp, ugb and vforce for each case. Bits 1, 2, 4, 8 and 16 and code 31 are held at vctrl = VDD/2, up and down separately, in one deck that solves the operating point and prints the twelve currents. The current of every code 0 to 31 is then the sum of its bit currents, and code 31 is also measured directly as a check on that sum. The compliance curve at code 17 comes from a second deck, a vctrl ramp from 0 to VDD over 4 µs, which stands in for a DC sweep because a `.dc` start at ff (−40 °C) reports a singular matrix. The curve is given at 15 points as the current over its value at VDD/2. The held currents used to be the last samples of the same transient as the ramp. At ss and ff the operating point gives them within 6e-6 of that, and the ramp deck alone costs a seventh of the old one.

The reset time is the overlap of `up` and `dn` in lock, taken from the pfd bench's deck with `fb` on the reference edges over two cycles after one cycle of warm-up, at a 2 ps maximum step. The detector sees the same steering-switch load as in the pfd bench. At ss the overlap came out 97.57 ps against 97.51 ps at the pfd bench's 1 ps step (97.88 ps at 5 ps), and the cycles agree with each other to 0.001 ps, so two cycles are enough.

Each `vforce` tap is measured through its own gate, with 0, +1 µA and −1 µA driven into vctrl. The open voltage gives the tap, and the difference over 2 µA gives its Thevenin resistance. `r_ohm` is the highest of the three, which settles slowest.

The filter is not simulated. Its values are read from the `lpf` netlist at the corner's spread, and `c2_f` adds the wire on vctrl (ten local loads in the loop and one inside `vforce`).

The divider chain (prescaler, mcounter and scounter with the real loads, as in the divider bench) counts every N from 10 to 20 at three input frequencies: band 0's lowest frequency at the corner rounded down to 0.1 GHz, 7 GHz and 11 GHz. One run at each input steps the codes through N = 10, 11, and so on up to 20. Each N is held for two `fb` periods, and its last period carries the switch to the next code, half a period from both reloads. The codes come straight from sources, as the rails do in a single run. The two periods of the first N start at the first `fb` edge after the DC point, and those of every later N at the first `fb` edge after its switch. `counts[N][i]` is N when both periods counted N, else the first wrong count, and −1 when `fb` did not close both periods. The switch times are set from where the first `fb` edge is expected (one input cycle after the start, where it came 0.3 to 1.8 cycles at ss and ff), and the run checks that every switch fell inside its period, two input cycles clear of both edges. A stepped run stands for the single runs only when every N counted right and every switch fell where it should. Otherwise every N of that input runs alone from the DC point, as all 33 cases did before, so a miscounting chain still gives each N its own count. `fmax_hz` is the chain's speed limit: the highest tested frequency up to which every N that divided right at the lowest input still divides right. An N that is wrong at every input miscounts rather than runs out of speed, and the model divides by its measured count, so with mc stuck low the odd N lock one step off while fmax stays at 11 GHz. Below 3 GHz the maximum step grows with the period (period/50, at most 20 ps) with the charge tolerance tightened to 1e-16 s, because between edges the chain only holds its nodes. Operating points that report a singular matrix are run once more with spice3 gmin stepping (20 steps). In that run a singular matrix is allowed only at a device's thermal node, and only when gmin or source stepping then completes the operating point, which the merged chain needs at tt (note "Divider: the merged chain's stepped runs find their operating point by source stepping at tt").

At ss the three stepped runs counted every N right, as the 33 single runs had. The operating point of the chain fails gmin stepping and is found by source stepping, which took 5.5 CPU s of the 16 s of a single run at 11 GHz and N = 10, and the single runs spent a fifth of their length on the start and the tail. One run an input makes both once.

The code change runs the same chain at 4.0 GHz with M and S driven from the rails through 200 Ω and two inverters, as the logic drives them. A first run holds 15 and finds the `fb` edges. The second run is the same deck with every code bit switched 2 ns after the second `fb` rising edge, where the logic launches the codes on the falling reference edge, to 16 (M 0111, S 1 to M 1000, S 0), and again 2 ns after the second `fb` edge at 16, back to 15. Both runs are the same circuit up to the first switch, so the edges agree there, and the second switch is placed on the edge that right counts give. Every `fb` period that starts before a switch (and after the one before it) must count the old N, and the two periods after it must count the new N.

The output buffer is run once at 5 GHz with the clock-tree stub, giving the duty cycle at the sink and the buffer's supply power.

The window monitor's nominal part is the vwin bench's (`run_vwin`, doc/vwin.md). Its trips come from a slow vctrl ramp across each threshold, its decision time from vctrl held 1 and 20 mV past the trip, and its kickback from the charge drawn from vctrl after each edge. It takes about 40 CPU s a corner.

## Parameters

| Key | Contents |
| --- | --- |
| `corner`, `vdd`, `temp`, `rspread`, `cspread`, `cwire` | the corner as the run saw it |
| `vco.vctrl_v` | the six control voltages, ascending |
| `vco.freq_hz[band][i]` | oscillator frequency at `vctrl_v[i]`, band 0 slowest |
| `pump.code_up_a`, `pump.code_dn_a` | current at VDD/2 per code 0 to 31, as the sum of the bit currents |
| `pump.code31_measured_up_a`, `pump.code31_measured_dn_a` | code 31 measured as a whole |
| `pump.compliance_v`, `pump.compliance_up`, `pump.compliance_dn` | code 17 current over its value at VDD/2, vctrl from 0 to VDD |
| `pump.reset_s` | time with `up` and `dn` both on, in lock |
| `filter.r1_ohm`, `filter.c1_f`, `filter.c2_f` | loop filter at the corner, `c2_f` with the vctrl wire |
| `vforce.mid_v`, `vforce.lo_v`, `vforce.hi_v` | open tap voltages through their gates |
| `vforce.r_ohm` | highest Thevenin resistance of the three taps, each also given as `r_mid_ohm`, `r_lo_ohm`, `r_hi_ohm` |
| `divider.tested_hz`, `divider.counts`, `divider.fmax_hz` | input cycles per `fb` period for each N and frequency, and the chain's speed limit |
| `outbuf` | duty (percent) at the stub's sink and buffer power at 5 GHz |
| `code_change` | counts before and after each switch, its errors, and the time the codes took to cross mid-supply |
| `vwin.hi_v`, `vwin.lo_v`, `vwin.hi_ratio`, `vwin.lo_ratio` | the window comparators' trips from the ramp, in volts and over VDD |
| `vwin.decision_s`, `vwin.kickback_c` | slowest of the eight decision cases, and the larger kick onto vctrl in the half cycle after the edge |
| `cpu_s` | CPU seconds of each part |

## Results

From the schematic, `make blocks` at tt, ss and ff on commit cad218c, with the ring's bias diodes at 80n and the bias chain at 12 times the first cut's current (`model/params/*.json`, generated by that command):

| Corner | Band 0 low (GHz) | Band 15 high (GHz) | Kvco/f at VDD/2, bands 0, 8, 15 (1/V, slope from 0.4 to 0.6 VDD) | Icp code 17 up / dn (µA) | Code 31 sum / measured, up (µA) | reset (ps) | vforce r (kΩ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.305 | 8.14 | 0.79, 0.82, 0.80 | 102.3 / 102.3 | 186.5 / 186.5 | 74.1 | 13.9 |
| ss | 0.967 | 7.16 | 0.75, 0.79, 0.75 | 82.6 / 82.5 | 151.1 / 149.9 | 97.6 | 17.0 |
| ff | 1.879 | 9.16 | 0.80, 0.81, 0.81 | 133.9 / 133.9 | 244.1 / 244.1 | 59.7 | 10.9 |

| Corner | Divider input (GHz) | fmax (GHz) | Miscounts | Code change 15 to 16, 16 to 15 (counts before, then after) | Outbuf duty (%) | Outbuf power (µW) | CPU vco, pump, divider, code change, outbuf (total), s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.3, 7, 11 | 11 | 0 | [15, 15] then [16, 16], [16, 16] then [15, 15] | 50.1 | 86 | 94, 16, 233, 37, 8 (388) |
| ss | 0.9, 7, 11 | 11 | 0 | [15, 15] then [16, 16], [16, 16] then [15, 15] | 50.0 | 84 | 94, 14, 236, 42, 8 (394) |
| ff | 1.8, 7, 11 | 11 | 0 | [15, 15] then [16, 16], [16, 16] then [15, 15] | 50.3 | 91 | 111, 16, 289, 40, 7 (463) |

Band 0 low and band 15 high are the table's ends, 30 mV outside the pump's compliance range. Against the parameters of the bias before commit cad218c (stamped cd36fd4 at tt and b32c164 at ss and ff), band 0 low fell by 10.2% at tt, 9.2% at ss and 12.2% at ff, band 15 high by 11.0%, 9.4% and 13.6%, and Kvco/f by up to 0.04 (note "vco: band 0 too fast for the calibration at 2.5 GHz with ff devices, 0.735 V and 125 C"). The pump, filter, vforce, buffer and divider counts came out as before to the digits printed here, and the divider's lowest input follows band 0 down. The three corners ran side by side with other benches on 8 cores, so the CPU figures are not comparable with the earlier ones.

Every N divided right at every tested frequency and corner, and both code changes counted the old N up to the reload after the switch and the new N from there on. At 11 GHz the chain still divided right, so its real limit lies above the highest band at ff (10.49 GHz). The codes crossed mid-supply 21 to 25 ps after the source switched.

The compliance curves at code 17 hold within 10% of their VDD/2 value from 0.15 to 0.55 V at tt. The up current drops to 0.58 at 0.65 V and to zero at VDD, and the down current to 0.59 at 0.05 V and to zero at 0 V. At vctrl = 0 the up current is 0.94 of its mid value (0.91 at ss, 0.94 at ff), where the design review's start-up finding (R4 in the review of the first closed loop) had measured 0.03 µA.

The whole measurement cost 17 to 22 CPU minutes a corner at f4c91cf, against the 8 planned, in three processes at a time. Most of it was the oscillator, whose sweep ran 11 cycles a point at a 2 ps maximum step, so six points in 16 bands cost 540 s at tt and 670 s at ss. The stepped runs that replace it took 215 s at ss (chains of 93, 57 and 65 s, working tree on top of bc36e0e, schematic), on a machine running 13 to 14 simulator processes on 8 cores, where the sweep's chain of bands 0, 3, 6, 9, 12 and 15 alone took 323 s. They read every band with its off plates settled, so the ss table comes out lower than the sweep's by 0.02% in band 0, 0.1 to 0.16% in band 5, 0.5 to 0.7% in band 10 and 1.6 to 1.8% in band 15 (note "vco: band edges read before the off elements' plates settled"). The Results above are still the sweep's. The divider at ff tries a 10 ps step at 2.1 GHz first, which stops on a time step too small and falls back to 3 ps (the stepped run stopped at 6.8 ns of its 161 ns). The CPU time of a run that stops that way is not counted in `cpu_s`, though the model bench's `bench_cpu_s` counts it. With `.option trtol=1` the 10 ps run at ff got through, but it took 51,372 points and more CPU than the run at 3 ps, so the fallback stays.

### Merged netlist, stepped divider and the pump's operating point

Bench model ran at ss outside sign-off in two copies of the tree, one at bc36e0e and one with the changes above (the oscillator sweep as committed, now on the merged netlist too), at the same time on a machine shared with other runs (load 11 to 13 on 8 cores). The same oscillator sweep took 1659 CPU s in the first and 876 s in the second, so CPU seconds from different runs carry up to a factor of two. The work columns and the runs made side by side do not.

| Part | CPU before, after (s) | Work before | Work after |
| --- | --- | --- | --- |
| pump, reset and vforce | 318, 51 | one transient of 14 copies (5,474 devices) for 4.2 µs; reset at 1 ps over 4 cycles, 16,059 points | operating point of 12 merged copies, ramp of 2; reset at 2 ps over 3 cycles, 6,047 points |
| divider | 807, 657 | 33 runs and operating points, 79,899 points | 3 runs and operating points, 64,547 points |
| code change | 168, 136 | 4 runs, 21,474 points | 2 runs, 12,087 points |
| output buffer | 38, 21 | full netlist | merged netlist |

Side by side on the same load, the pump deck took 155 s on the full netlist, 54 s merged and 15 s as the two merged decks, and the reset deck 173 s on the full netlist at 1 ps, 71 s merged and 31 s merged at 2 ps (still over four cycles). The divider's time points cost about 8 ms each on that machine and its operating point about 5.5 s, so the stepped runs save about a third of the divider and close to half of the code change. Every block value came out as in `model/params/ss.json` (which the run at bc36e0e reproduced exactly): the oscillator table within 4e-5 (the merged netlist), the code currents within 6e-6, the reset overlap 97.57 against 97.51 ps, the same taps, filter, divider counts (every N right at 1, 7 and 11 GHz, fmax 11 GHz) and code-change counts, the codes settled 25.2 ps after each switch, and the buffer's duty and power within 1e-7. The stepped runs at 2.1 and 11 GHz at ff also counted every N right with every switch placed. On a netlist with mc stuck low (the planted swallow-counter fault), the stepped run at 7 GHz and ss counted every odd N one short and then lost its switch placement from N = 18 on, so each N would run alone, as designed.
