# Corner crossings

The sign-off corners move every variable together: ss has slow devices, the low supply, 125 °C and passives +20%, and ff has fast devices, the high supply, −40 °C and passives −20%. The specification's ranges also allow the other combinations, and some of them are harder on a block than either sign-off corner. A TSPC node leaks fastest with fast devices at 125 °C, for example, and a fast driver into +20% passives gives a different edge balance from the one at ff. Before the corners count as closed, each block's shortest bench therefore runs once at four crossings, outside CI.

| Crossing | Devices | Supply (V) | Temperature (°C) | rspread, cspread | cwire (fF) |
| --- | --- | --- | --- | --- | --- |
| ss_cold | ss | 0.665 | −40 | 1.2 | 0.15 |
| ff_hot_low | ff | 0.665 | 125 | 0.8 | 0.15 |
| ff_rc_high | ff | 0.735 | −40 | 1.2 | 0.15 |
| ss_rc_low | ss | 0.665 | 125 | 0.8 | 0.15 |

ff_rc_high is the ff corner with the passives at +20% instead of −20%, and ss_rc_low is the ss corner with them at −20%.

## Running a bench at a crossing

`scripts/crossings.py` holds the table above and runs any bench at one crossing, the way `scripts/run_local.py` runs it at a sign-off corner. It writes the same deck header (the process's model file, `.temp`, `.param vdd` and the corner parameters), concatenates `build/netlist/*.spice` into `cells.spice`, and hands the bench the same `SIGNOFF_*` environment. The run folder is `build/run/crossings/BENCH/CROSSING`. Because the schematics can change between runs, the folder also gets `cells.sha256` with the checksum of each netlist file that went into `cells.spice`.

```
python3 scripts/crossings.py pfd ss_cold
python3 scripts/crossings.py outbuf all
```

`all` runs the bench at every crossing in turn and fails at the end if any run failed (`make crossings BENCH=pump` does the same). Options after the crossing name go to the bench and are added to the folder name, as with `run_local.py`.

## Results

All runs are from the schematics (see Netlists below). Each bench ran once per crossing (the outbuf at ff_rc_high twice, the vco at ff_hot_low again after its first run failed), on one ngspice thread. For the divider, the outbuf and the pfd at ff_rc_high and ss_rc_low, CPU is that of the whole bench process, ngspice and Python together, and includes runs that stopped and were repeated. For the later runs (pfd at ss_cold and ff_hot_low, pump, startup and vco) it is the bench's own count of ngspice CPU as printed on stderr, which leaves out runs that stopped and were repeated.

### Divider

Bench `divider`, with the targets of Pulse-swallow divider, section Bench: no wrong period, and every N dividing right up to the top step of 10 GHz. tt, ss and ff gave 0 and 10, with 17.2 to 23.5 µW and 31.5 to 51.8 ps.

| Crossing | divide_errors | fmax_ghz | power_uw_4ghz | clk_to_fb_ps | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 0 | 10 | 15.4 | 45.0 | 531 |
| ff_hot_low | 0 | 10 | 20.9 | 38.9 | 610 |
| ff_rc_high | 0 | 10 | 23.5 | 31.5 | 580 |
| ss_rc_low | 0 | 10 | 17.2 | 51.8 | 565 |

Every N counted right at 2.5, 5.0, 7.0, 8.5 and 10 GHz at every crossing, and the first `fb` edge came within two input cycles of the start. The divider has no resistor or capacitor of its own, so ff_rc_high and ss_rc_low only move the bench's 50 Ω source resistor and give the ff and ss figures to the digit. At ff_rc_high, 10 of the 11 cases at 2.5 GHz stopped on a time step too small at 8 ps and ran again at 3 ps, as they do at ff (the bench itself counts 538 s without the stopped runs).

The bench has no option for its input frequency, so its lowest input is 2.5 GHz, where the longest hold is the 0.8 ns low phase of the prescaler output in a ÷3 cycle. The longest hold the divider can meet comes at band 0's lowest frequency. We ran that case with the bench's own case function (`check_case` in `benches/divider.py`, the same deck with the long step and the tightened charge tolerance) for every N at ff_hot_low, where the dynamic nodes leak fastest. Band 0 was not measured at ff_hot_low, because the oscillator is being redesigned, so we took 1.0 GHz, which lies below band 0's lowest frequency at every sign-off corner (1.06 GHz at ss, in Block parameters for the model, section Results), and then 0.5 GHz for margin.

| Crossing | Input (GHz) | Longest hold (ns) | Wrong periods, N from 10 to 20 | CPU (s) |
| --- | --- | --- | --- | --- |
| ff_hot_low | 1.0 | 2.0 | 0 | 142 |
| ff_hot_low | 0.5 | 4.0 | 0 | 195 |

### Reference buffer and detector

Bench `pfd`, with `refbuf` and `pfd` driving the real pump (`bias`, `cp` at code 31 and `ugb`) as their load. Reference buffer and phase-frequency detector asks for a reset delay from 40 to 80 ps and frequency detection, and gives its other figures without a target. At tt, ss and ff it gave 43.0 to 69.9 ps of reset delay, skew from 1.7 to 2.9 ps and a gain error from 1.1 to 2.6%.

| Crossing | reset_ps | reset_delay_ps (40 to 80) | updn_mismatch_ps | gain_error_pct | skew_ps | power_uw | freq_detect_ok (1) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 79.09 | 56.43 | −0.131 | 3.60 | 2.21 | 2.99 | 1 | 712 |
| ff_hot_low | 78.73 | 56.71 | −0.302 | 1.06 | 2.45 | 4.25 | 1 | 722 |
| ff_rc_high | 59.84 | 43.01 | −0.147 | 1.34 | 1.72 | 4.67 | 1 | 794 |
| ss_rc_low | 98.07 | 69.92 | −0.370 | 1.02 | 2.86 | 3.37 | 1 | 772 |

ss_cold and ff_hot_low land in the middle of the reset window, so the window's edges stay set by ss (69.9 ps) and ff (43.0 ps). With ss devices, −40 °C is faster than 125 °C at 0.665 V, and ff devices at 125 °C are about as slow as ss devices at −40 °C. The gain error at ss_cold, 3.6%, is higher than at any sign-off corner (2.6% at tt). It comes from +10 ps, where the two pulses still overlap and the width difference came out about 0.36 ps larger than the offset. No dead zone appeared, because 5 ps of offset gave 5.1 ps of width difference. ff_rc_high and ss_rc_low give the ff and ss figures to within 0.04 ps and 0.1 points of gain error, because `pfd` and `refbuf` have no resistor or capacitor of their own. The passives in the bias and pump move the pump's current, and the detector's edges hardly see that.

Every run had the final `bias` and `cp` as its load (see Netlists). The first runs at ss_cold and ff_hot_low, made with earlier versions of those two cells, gave the same reset figures and skew to 0.01 ps, the mismatch to 0.004 ps and the gain error to 0.13 points, so the detector's figures barely depend on the pump's internals.

### Output buffer and clock-tree stub

Bench `outbuf`, with the targets of Output buffer and clock-tree stub, section Results: duty from 45 to 55% (aim 50 ± 1), no runt pulse, and at tt an edge below 25 ps and power of 1000 µW or less. At tt, ss and ff the edges were 11.6 to 26.4 ps and the power 67.5 to 73.5 µW.

| Crossing | duty_pct | delay_ps | edge_2080_ps | power_uw_4ghz | duty_in45_pct | duty_in55_pct | runt_pulses | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 50.18 | 45.6 | 24.1 | 63.9 | 46.58 | 53.80 | 0 | 96 |
| ff_hot_low | 50.15 | 33.7 | 12.8 | 63.2 | 46.29 | 54.01 | 0 | 94 |
| ff_rc_high | 50.36 | 35.1 | 22.5 | 88.3 | 46.27 | 54.47 | 0 | 96 |
| ss_rc_low | 50.04 | 43.3 | 15.0 | 55.3 | 46.57 | 53.49 | 0 | 94 |

The duty cycle stays within 0.4% of 50% at every crossing, the 45% and 55% inputs come out between 46.3 and 54.5%, and the gate run made no runt (the shortest high or low time was 98.8 ps). The edges follow the stub's RC, which scales with rspread times cspread. At ff_rc_high that product is 2.25 times its value at ff, so the edge at the sink is 22.5 ps against 11.6 ps at ff, and the extra wire capacitance at the high supply gives the highest power of any run, 88.3 µW against 73.5 µW at ff. At ss_rc_low the lighter stub gives 15.0 ps against 26.4 ps at ss. ss_cold has the slowest edge of the crossings, 24.1 ps, which is below the 25 ps asked for at tt. The ff_rc_high run was made twice, once from `scripts/crossings.py` directly and once from a queue of runs, and gave the same figures to the last digit (96 and 120 s of CPU on a loaded machine).

### Charge pump

Bench `pump`, with the figures of Charge pump, bias, buffer, filter and vctrl forcing, section Testbench (`pump`). The block's targets are up and down currents within 5% of each other over the compliance range (2/7 to 5/7 of VDD), every code within 10% of its mid-range current there (compliance_ok = 1), a buffer offset below 5 mV and a static phase error well inside ±30 ps. The forcing was aimed at settling within 1 µs. The ss and ff columns are the sign-off corners from the same document, section Results.

| Figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| icp_ua_code1 | 4.71 | 7.79 | 5.27 | 7.40 | 5.11 | 7.87 |
| icp_ua_code17 | 80.1 | 125.6 | 89.7 | 121.2 | 82.3 | 133.9 |
| icp_ua_code31 | 146.1 | 228.7 | 163.5 | 220.7 | 149.9 | 244.1 |
| idn_ua_code17 | 80.1 | 125.7 | 89.7 | 121.4 | | |
| updn_mismatch_pct (5 or less) | 0.11 | 0.76 | 0.05 | 2.25 | 0.72 | 0.07 |
| compliance_ok (1) | 1 | 1 | 1 | 1 | 1 | 1 |
| ugb_offset_mv (below 5) | 2.23 | 3.43 | 0.75 | **7.64** | 3.3 | 1.6 |
| icp_r1_mv | 384 | 402 | 430 | 388 | 395 | 428 |
| power_uw | 214 | 423 | 420 | 327 | 267 | 494 |
| net_charge_fc | 0.078 | 0.038 | −0.091 | 0.164 | 0.078 | −0.026 |
| static_phase_ps_est | 0.97 | 0.30 | −1.01 | 1.36 | 0.94 | −0.19 |
| vforce_mid_error_mv | 0.055 | 0.00002 | 0.046 | 0.0008 | 0.06 | 0.001 |
| vforce_settle_ns (1000 aimed for) | **2108** | 946 | **2076** | 994 | 2134 | 946 |
| CPU (s) | 99 | 101 | 102 | 104 | | |

The buffer offset misses its target at ss_rc_low with 7.64 mV. The worst point is code 31 with down asserted and vctrl at the top of the range (0.475 V), where dump sits 7.6 mV above vctrl while the buffer sinks the 221 µA of the sources. At code 17 the same point gives 4.69 mV, and the up-only copy at code 31 gives −3.2 mV. ss_rc_low has the slow devices, low supply and temperature of ss, but its −20% resistors raise the current by half, so the buffer's output NMOS has to sink 1.5 times the current it sinks at ss, where the worst offset is 3.3 mV. The up/down mismatch there, 2.25%, is inside 5% but three times that at ss. It comes from the same corner of the range, where the up current at code 17 droops to 121.1 µA against 123.8 µA down, because the sources run out of headroom with the larger current at 125 °C.

The forcing settles in 2.1 µs at ss_cold and ff_rc_high, twice the 1 µs aimed for and the same as at ss. Its time constant is the ladder's resistance times C1, so it follows rspread times cspread (1.44 at both) and hardly depends on the devices. With the passives at 0.8, ff_hot_low and ss_rc_low settle in 0.95 and 0.99 µs.

Icp·R1 divided by VDD is 0.578, 0.604, 0.586 and 0.583 (0.583 to 0.594 at the sign-off corners), so the product still tracks the supply and not the resistor spread. The static phase estimate stays within ±1.4 ps and every code stays compliant at every crossing.

### Start-up

Bench `startup`, with the target of Charge pump, bias, buffer, filter and vctrl forcing, section Start-up testbench: vctrl must pass 2/7 VDD within 200 ns of a cold start with cp_en high (startup_ok = 1).

| Crossing | startup_rise_ns | startup_ok (1) | vctrl_200ns_mv | CPU (s) |
| --- | --- | --- | --- | --- |
| ss_cold | 3.43 | 1 | 634 | 120 |
| ff_hot_low | 2.16 | 1 | 659 | 114 |
| ff_rc_high | 3.39 | 1 | 710 | 122 |
| ss_rc_low | 2.23 | 1 | 656 | 114 |

Every crossing starts, and the slowest takes 3.4 ns against the 200 ns bound. The rise is the up current charging C2 and the wire on vctrl towards Icp·R1, so it follows R1·C2, that is rspread times cspread. The crossings with both at 1.2 take 3.4 ns and those with both at 0.8 take 2.2 ns. The tt, ss and ff figures in that section (2.70, 3.55 and 2.08 ns) come from the pump before the mismatch redesign, and the same document lists the start-up bench on the present `bias` and `cp` as not run yet, so there is no sign-off figure on the same cells to compare with. The larger cells are the likely reason the CPU rose from 66 to 70 s there to 114 to 122 s here.

### Oscillator

Bench `vco --nominal` gives the nominal part's whole tuning curves, every band from 2/7 to 5/7 of VDD every 25 mV, and leaves out the mismatch seeds. The table below was run on the ring before its bias chain went to eight times its current, with the earlier band sweep, which started every band from its operating point and read it before the off elements' plates had settled (note "vco: band edges read before the off elements' plates settled"). ss_cold was run again with the stepped runs on the ring of vco netlist fde3eca5 and on the present ring with its 80n bias diodes (sections below). The targets are those of the datasheet, section Specification table: band 0 at its lowest vctrl at most 2.5 GHz, band 15 at its highest at least 5.0 GHz, and every adjacent overlap at least 8%. The sign-off run gave 1.087 to 2.201 GHz, 7.846 to 10.278 GHz and a worst overlap of 9.83 to 16.17% over tt, ss and ff (datasheet, section Oscillator bands).

| Crossing | band_low_ghz (2.5 or less) | band_high_ghz (5.0 or more) | overlap_pct, worst pair (8 or more) | overlap_pct, best pair | local gain over secant, every band | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.948 | 7.551 | 11.22 (bands 12 and 13) | 14.14 | 0.83 to 1.05 | 1254 |
| ff_hot_low | 2.273 | 9.985 | 11.71 (bands 0 and 1) | 15.84 | 0.96 to 1.02 | 751 |
| ff_rc_high | 1.164 | 7.523 | 16.48 (bands 12 and 13) | 19.36 | 0.91 to 1.03 | 1262 |
| ss_rc_low | 1.930 | 9.664 | 8.17 (bands 0 and 1) | 11.50 | 0.93 to 1.03 | 785 |

Every crossing that ran covers 2.5 to 5.0 GHz with overlaps above 8%. The passives set most of the range. The +20% passives pull ff_rc_high down to 1.16 to 7.52 GHz, close to ss_cold, and the −20% passives lift ss_rc_low to 1.93 to 9.66 GHz. ss_rc_low has the narrowest overlap of any run, 8.17% between bands 0 and 1, which is only 0.17 points above the limit. Over mismatch seeds the worst seed at ss lost about 9 points of overlap against the nominal part (doc note "vco: band overlap lost to offsets in the ring's bias"), so this crossing leaves no margin for mismatch. Band 0 at ss_cold, 0.948 GHz, is lower than at any sign-off corner. The divider's longest hold at that frequency is covered by the 0.5 GHz case above, which ran at ff_hot_low, where the dynamic nodes leak fastest.

At ss_rc_low the first operating point of every band reported a singular matrix, and every band then ran clean with the output buffer's latch held, as the sweep allows. So every band ran twice, and the whole process took 1552 s of CPU against the 785 s that the bench counts.

The first run at ff_hot_low failed in band 0. Its first operating point reported a singular matrix, and the rerun with the latch held reported it again at a thermal node of the ring's starving device (`n.xvco.nsn0_1#t`). Gmin stepping had recovered both times, but the sweep counts the warning as a failed run. The sweep then gained a third start, with the latch held and the plain Newton iteration first (note "vco: operating points of seeded parts and of the hot, low-supply crossing"), and the run was repeated with it. Every one of the 16 bands needed that third start and then ran clean. The 751 s above count the clean runs only. The two discarded runs of each band also ran to the end, so the process took roughly three times as much, which was not measured.

ff_hot_low covers the range with 11.7% overlap or more, but band 0 starts at 2.273 GHz, 9% below the 2.5 GHz limit. That is the least margin on band_low of any run, and at ff the mismatch seeds of the sign-off run lifted band 0 by up to 13% over the nominal part, so with offsets this crossing could leave 2.5 GHz uncovered. The seeds were not run here.

The local gain was then the bench's kvco_bNN_vMMM_ghz_per_v, the slope of the band's tuning curve at each vctrl point. The plan's design review asks for a V-to-I that is linear within ±15%, which we read as a local gain between 0.85 and 1.15 of the band's secant from 2/7 to 5/7 of VDD. ff_rc_high and ss_rc_low stay within 0.91 to 1.03. At ss_cold the gain is lowest at the bottom of every band and highest between 0.37 and 0.44 V, and at 0.19 V it falls to 0.83 to 0.85 of the secant, just outside ±15% (0.828 in band 11). The ring still tunes with a positive and sensible gain there, 0.79 to 0.84 of the frequency per volt against the 0.75 per volt the loop is planned around. The bottom of every band at ss_cold is given below.

| Band | Frequency at 0.190 V (GHz) | Local gain at 0.190, 0.215, 0.240 V (GHz/V) | Secant (GHz/V) | Local gain over secant, min to max |
| --- | --- | --- | --- | --- |
| 0 | 0.948 | 0.76, 0.80, 0.85 | 0.91 | 0.837 to 1.046 |
| 1 | 1.062 | 0.85, 0.89, 0.96 | 1.02 | 0.836 to 1.046 |
| 2 | 1.190 | 0.96, 1.01, 1.08 | 1.15 | 0.835 to 1.047 |
| 3 | 1.331 | 1.08, 1.13, 1.21 | 1.29 | 0.835 to 1.047 |
| 4 | 1.498 | 1.22, 1.27, 1.37 | 1.46 | 0.834 to 1.048 |
| 5 | 1.685 | 1.38, 1.44, 1.55 | 1.65 | 0.833 to 1.049 |
| 6 | 1.891 | 1.55, 1.62, 1.74 | 1.86 | 0.832 to 1.049 |
| 7 | 2.143 | 1.77, 1.85, 1.99 | 2.13 | 0.831 to 1.050 |
| 8 | 2.426 | 2.01, 2.11, 2.26 | 2.42 | 0.830 to 1.051 |
| 9 | 2.731 | 2.27, 2.38, 2.56 | 2.74 | 0.829 to 1.052 |
| 10 | 3.124 | 2.61, 2.74, 2.94 | 3.15 | 0.829 to 1.052 |
| 11 | 3.562 | 2.98, 3.12, 3.35 | 3.59 | 0.828 to 1.053 |
| 12 | 4.018 | 3.37, 3.52, 3.79 | 4.06 | 0.829 to 1.052 |
| 13 | 4.653 | 3.85, 4.03, 4.33 | 4.63 | 0.833 to 1.050 |
| 14 | 5.329 | 4.28, 4.48, 4.81 | 5.10 | 0.838 to 1.044 |
| 15 | 5.968 | 4.70, 4.92, 5.27 | 5.55 | 0.847 to 1.042 |

At ff_rc_high the lowest point (0.21 V) gives 1.00 GHz/V in band 0 to 5.11 GHz/V in band 15, 0.86 to 0.90 of the frequency per volt. At ss_rc_low the gain bends the other way and is lowest at the top of the range, and at 0.19 V it is 1.32 to 5.47 GHz/V (0.68 to 0.71 per volt).

#### ss_cold on the ring of vco netlist fde3eca5

`python3 scripts/crossings.py vco ss_cold --nominal` on the working tree on top of bc36e0e (vco netlist fde3eca5, the same prescaler, buffer and stub files as in Netlists below), schematic. The tuning curves come from the stepped runs of `scripts/vco_seeds.py`, in which each band is read one cycle after a step down in band or 0.25 ns after a vctrl step, with the off plates preset to their settled level (notes "vco: band edges read before the off elements' plates settled" and "vco: stepped runs at a larger time step"). The bench prints the least and greatest local gain over the secant as `gain_over_secant_min` and `gain_over_secant_max`, and every band's on stderr. It took 618 CPU s of ngspice (620 s for the whole bench).

| Figure at ss_cold | Present ring, stepped runs | Earlier ring, band sweep |
| --- | --- | --- |
| band_low_ghz (2.5 or less) | 0.945 | 0.948 |
| band_high_ghz (5.0 or more) | 7.567 | 7.551 |
| overlap_pct, worst pair (8 or more) | 13.23 (bands 12 and 13) | 11.22 (bands 12 and 13) |
| overlap_pct, best pair | 15.93 (bands 11 and 12) | 14.14 |
| local gain over secant, every band | 0.815 to 1.062 | 0.83 to 1.05 |
| local gain over secant at 0.190 V | 0.815 (band 10) to 0.844 (band 15) | 0.828 to 0.847 |

The ring still covers 2.5 to 5.0 GHz at ss_cold, and the least overlap is two points higher than the sweep gave, because at −40 °C the off plates of the sweep's runs had moved even less of the way to their settled level than at 125 °C. A held run of band 15 from the preset plates gave the same period to 0.03% over 480 cycles, and a preset 30 mV higher gave the same periods to 0.01%.

The local gain at the bottom of the range, 0.815 to 0.844 of the secant, is still outside the V-to-I's planned linearity of ±15%. As before, it is lowest at 0.19 V in every band and highest between 0.37 and 0.44 V. Each point is read over one cycle, and alternate cycles differ by up to 0.03% under the prescaler's load, so each local gain over 25 mV carries about ±0.015 of the secant from that alone. The ring tunes at 0.83 to 0.89 of its frequency per volt at 0.19 V, against the 0.75 per volt the loop is planned around.

#### ss_cold on the present ring

`python3 scripts/crossings.py vco ss_cold --nominal` at commit fc91696, with the ring's bias diodes at 80n and the bias chain at 1.5 times its former current (commit cad218c), schematic, the same stepped runs. It took 349 CPU s for the whole bench.

| Figure at ss_cold | Present ring | Ring of fde3eca5 |
| --- | --- | --- |
| band_low_ghz (2.5 or less) | 0.852 | 0.945 |
| band_high_ghz (5.0 or more) | 6.784 | 7.567 |
| overlap_pct, worst pair (8 or more) | 11.92 | 13.23 |
| local gain over secant, every band | 0.827 to 1.060 | 0.815 to 1.062 |
| local gain over secant at 0.190 V | 0.83 (bands 9 to 13) to 0.845 (band 15) | 0.815 to 0.844 |

Every band moved down by about 10%, the ring still covers 2.5 to 5.0 GHz at ss_cold with every overlap above 11.9%, and the local gain at the bottom of the range stays just outside ±15%, as before (pending item vco_linearity).

| Band | Frequency at 0.190 V (GHz) | Local gain at 0.190, 0.215, 0.240 V (GHz/V) | Secant (GHz/V) | Local gain over secant, min to max |
| --- | --- | --- | --- | --- |
| 0 | 0.945 | 0.81, 0.84, 0.91 | 0.97 | 0.833 to 1.050 |
| 1 | 1.059 | 0.91, 0.95, 1.02 | 1.09 | 0.832 to 1.049 |
| 2 | 1.186 | 1.02, 1.07, 1.15 | 1.23 | 0.830 to 1.048 |
| 3 | 1.327 | 1.14, 1.20, 1.29 | 1.38 | 0.832 to 1.051 |
| 4 | 1.493 | 1.29, 1.35, 1.45 | 1.56 | 0.829 to 1.052 |
| 5 | 1.681 | 1.46, 1.53, 1.64 | 1.76 | 0.826 to 1.050 |
| 6 | 1.887 | 1.65, 1.72, 1.86 | 1.99 | 0.829 to 1.056 |
| 7 | 2.137 | 1.88, 1.96, 2.12 | 2.27 | 0.829 to 1.053 |
| 8 | 2.421 | 2.13, 2.23, 2.40 | 2.58 | 0.825 to 1.059 |
| 9 | 2.725 | 2.40, 2.51, 2.71 | 2.92 | 0.824 to 1.055 |
| 10 | 3.114 | 2.73, 2.87, 3.12 | 3.35 | 0.815 to 1.054 |
| 11 | 3.554 | 3.14, 3.29, 3.56 | 3.82 | 0.821 to 1.059 |
| 12 | 4.005 | 3.57, 3.73, 3.99 | 4.30 | 0.832 to 1.055 |
| 13 | 4.619 | 4.03, 4.25, 4.57 | 4.87 | 0.828 to 1.062 |
| 14 | 5.294 | 4.49, 4.71, 5.05 | 5.38 | 0.835 to 1.053 |
| 15 | 5.908 | 4.91, 5.13, 5.49 | 5.82 | 0.844 to 1.043 |

## Not run

The oscillator's mismatch seeds were not run at any crossing. Band 0 at ff_hot_low (2.27 GHz) lies well above the 0.5 GHz divider case, which therefore stands.

## Netlists

Every run used the netlists below, generated from the schematics of commit 538800c (the pump cells were then still uncommitted, in the same state). The vco run at ff_hot_low was made with the sweep's third start, which that commit contains, and the earlier runs without it. The earlier divider and outbuf runs had older versions of `bias.spice` and `cp.spice` in their `cells.spice`, but neither bench places them. The folders of the earlier divider, outbuf and pfd runs are no longer in the build tree, so their checksums are kept here. Each later run folder holds its own `cells.sha256`, and all fifteen give the values below for the files in `build/netlist`.

| File | sha256 | Placed by |
| --- | --- | --- |
| build/netlist/bias.spice | bc3d77114696410831d006c88c133ff88b498d15576e672cafa724bac68f56c6 | pfd, pump, startup |
| build/netlist/cp.spice | d0675241a63c39934231a6ac4599ee0d2050863568828d30548260afc6925da6 | pfd, pump, startup |
| build/netlist/ugb.spice | e8e4d575d7c33bc409f88bf3d70eea57569ee657f309041aac163b8c6dd4833f | pfd, pump, startup |
| build/netlist/lpf.spice | fef3d009a175a8bbedb8fd43f9cb05c1a284d0e8e59801e43bcf115fdccf33ec | pump, startup |
| build/netlist/vforce.spice | 4477ed30e813e0c740452969c4a5377b6ca575f3498bd752e3d5c9c29c98a41c | pump, startup |
| build/netlist/pfd.spice | 14c31eba6951d7f2ba85e0f02eb2db1724bd788ec14deb68459a472481543692 | pfd, startup |
| build/netlist/refbuf.spice | c10c81c65cd0618f8542caa1ac0c4fb1001eb6d88fd001cd74418e5f5bf541d9 | pfd, startup |
| build/netlist/vco.spice | 8bc4b3f52dc6174554e7724263a3b6a0d2e4a60db19a78d3684016cdbd4de370 | vco |
| build/netlist/prescaler.spice | dca8569ebb18ff7bb47a2c08175811c188f709cf3800bf076b3d4926b1dc788a | vco, divider |
| build/netlist/mcounter.spice | f2c7d2e8201db0f05cba36243cadd11d860dd90161f11e345dc38c3606ee232a | divider |
| build/netlist/scounter.spice | c66be44b3a4c1d462fabca58c5ec60d7e5dc3f8e0fe0c0461a53b7944463601d | divider |
| build/netlist/outbuf.spice | f81e75b2babb149cf0393a23534a130de00632a10becac8a3a8515e55ce070cc | vco, outbuf |
| spice/clock_stub.sp | d65b23b2418dbf5e66e4c2ad25d98f2f9cf979be6d77bee7cb78e1a46d8238ae | vco, outbuf |

The stub's R and C carry the corner's wire factor, cwire over 0.15 fF, which is 1 at every crossing.

The divider bench normally runs three ngspice processes at a time. These runs called its `main` with the worker count set to one, in the folder and environment that `scripts/crossings.py` sets up, which changes the wall time and not the decks or the figures.
