# Loop model

The model is the loop in real-number SystemVerilog around the real logic RTL, built with Verilator. Each analog block is a small package in `model/` that reads like its equation, and the top module `pll_model` steps them at a fixed analog step while the logic runs on its own ref_clk and fb. The settling run's case uses 5 ps (800 steps a reference period), and the cold starts and relock cases use 10 ps (400 a period). Every block takes its numbers from the parameter file that `make blocks` writes at the same corner, so a block that moves on transistors moves the model.

We use it for everything that is too long for ngspice: cold start and calibration, the relock after every N change, and the bandwidth and phase margin rows. It also runs the transistor settling run's two cases from the same presets, for the agreement rows.

## Blocks

| File | Block | Equation |
| --- | --- | --- |
| `ring_vco.sv` | VCO | f = F(band, vctrl) · gT(band, T) · gV(band, V) · (1 + drift), F linear in vctrl between table points and held at the table's ends, gT and gV linear between their measured points and held beyond them |
| `divider.sv` | divider | fb period = N_eff VCO cycles, N_eff = counts[N] at the tested frequency nearest f; 2N above fmax_hz |
| `pfd_pump.sv` | detector and pump | up from ref, dn from fb, both cleared reset_s after the later one; I = code_up_a[code]·c_up(vctrl) − code_dn_a[code]·c_dn(vctrl), zero while cp_en is low |
| `loop_filter.sv` | filter | exact two-state update of vctrl (C2) and the C1 node for a constant current and a constant conductance |
| `vforce.sv` | forcing switches | r_ohm from vctrl to the tap of the line that is high, the tap times V / vdd |
| `vpreset.sv` | preset DAC | r_ohm from vctrl to tap_v[preset_code] · V / vdd while preset is high |
| `vwin.sv` | window comparators | on each falling ref edge vwin_hi = vctrl > hi_ratio · V and vwin_lo = vctrl < lo_ratio · V, held to the next falling edge |

T and V are the die temperature and the supply. They start at the corner's own temp and vdd, where gT and gV are 1, and move only with the `temp` and `supply` commands. A force line and the preset are never high together, and with either high the filter sees its conductance and tap as with the force lines alone.

The VCO phase advances linearly within a step at the frequency of vctrl at the step's start. An fb edge is placed where the divider phase crosses N_eff, interpolated inside the step, so the ref and fb edge times in the trace are exact reals. The detector and pump act on those exact times: each step is split at the ref edge, the fb edge and the end of the reset pulse, and the filter is solved in closed form over each piece. Only the fb and ref_clk that the logic sees move on step boundaries.

Without forcing, the filter's charge-weighted mean ramps by I·h/(C1 + C2) and the difference vctrl − v(C1) settles towards I·R1·C1/(C1 + C2) with τ = R1·C1·C2/(C1 + C2). With a force line high, the two-by-two system has two real poles and is solved with its matrix exponential.

The divider loads N = 2m + s at each fb edge, so a new code takes effect at the first reload after the logic launches it. A miscounting transistor divider moves the model directly: with counts["17"] = 16 the loop locks at 4.0 GHz when told 17, its relock never reaches 0.1% of 4.25 GHz, and the trace counts a lock off target.

## Parameters

| Parameter | Source |
| --- | --- |
| vco.vctrl_v, vco.freq_hz | vco bench on transistors, every band |
| pump.code_up_a, code_dn_a | pump bench, current at vctrl = VDD/2 for each code |
| pump.compliance_* | pump bench at code 17, current over vctrl as a fraction of its mid-range value |
| pump.reset_s | pfd bench, the time up and dn are both on |
| filter.r1_ohm, c1_f, c2_f | the lpf cell's values at the corner's spread; c2 includes the vctrl wire |
| vforce.* | vforce bench, tap voltages and the Thevenin resistance through a gate |
| divider.* | divider bench, counts per N at each tested frequency, and fmax_hz |
| temp | the corner's temperature, where T starts |
| vwin.hi_ratio, lo_ratio, decision_s | comparator thresholds as fractions of VDD, and the decision time after the falling edge, which must be under half a period (hi_v, lo_v and kickback_c are checked but not used) |
| preset.tap_v, r_ohm | the 16 DAC taps at the corner's supply, and the Thevenin resistance of the worst code through its switch |
| drift.temps_c, temp_ratio | f(T) / f(T_corner) of each band at the corner's supply |
| drift.supplies_v, supply_ratio | f(V) / f(V_corner) of each band at the corner's temperature |

The committed parameter files hold the vwin, preset and drift sections that `make blocks` measured on the cells. For model work on a parameter file without them, `scripts/design_values.py` writes design values (thresholds at 0.725 and 0.275 VDD, taps at (0.300 + 0.025 k) VDD through 1 kOhm, and the temperature and supply ratios of the ring's band 8 on the landed cells, from the design review's "Review of the calibrated loop", R13, applied to every band), and each section it writes says so in its source entry.

The driver checks every key and value of the JSON and writes the numbers to a plain text file in a fixed order, which the model reads with `$fscanf`. A missing or unreadable number stops the run.

## Case files

A case file is a list of commands, one a line. The first number of each is a delay in seconds from the end of the command before it. The model stops at `stop` and writes the final registers.

| Command | Arguments | Action |
| --- | --- | --- |
| `preset` | delay band code vctrl phase_error n | preset mode: no logic, band and pump code fixed, pump on, vctrl and C1 at vctrl, first fb edge phase_error before the first ref edge (4 ns) |
| `nstep` | delay n | preset mode: n loads at the next divider reload |
| `vctrl` | delay volts | both filter nodes set (0 V at start-up by default) |
| `reset` | delay width | rst_n low for width |
| `write` | delay address data | one register write, reg_wr for one ref cycle from a falling edge |
| `drift` | delay fraction ramp | VCO frequency scaled by 1 + fraction, reached linearly over ramp from no drift |
| `temp` | delay celsius ramp | die temperature from its present value to celsius, linearly over ramp |
| `supply` | delay volts ramp | supply from its present value to volts, linearly over ramp |
| `wait_locked` | delay budget | waits until status.locked reads 1, or budget has passed |
| `read` | delay address | one register, sampled 1 ps after the next rising ref edge, to the reply file (`+reply=FILE`) |
| `stop` | delay | final registers to the trace, end of run |

For example, a cold start at N = 16:

```
vctrl 0 0
reset 0 20e-9
write 20e-9 0 272
wait_locked 0 100e-6
stop 1e-6
```

The trace has the ref and fb rising edges, the mean VCO frequency and mean vctrl of every reference cycle, the logic's outputs and status when they change (preset, preset_code, vwin_hi and vwin_lo among them), the register writes, each `drift`, `temp` and `supply` command with its target and ramp, and the final registers (addresses 0 to 7). Note that a second `drift` starts again from no drift, while `temp` and `supply` start from where the last one left off.

## Checks in the model

These stop the run with an error:

- vctrl outside 0 to the present supply;
- two force lines, or a force line and the preset, high together;
- a comparator decision time of half a period or more;
- m or s changing anywhere but on a falling ref_clk edge.

Two more are counted in the trace instead, because a faulty circuit rather than a faulty model can cause them and the figures must show it: status.locked rising while the last reference cycle's mean VCO frequency is more than 0.4% from N × 250 MHz (`locked_off_target`, which a divider that miscounts on transistors causes), and the pump enabled (cp_en rising) with vctrl below 2/7 VDD, the start of its compliance range (`pump_below_compliance`). A dip of vctrl under 2/7 VDD while the closed loop acquires is counted apart (`dip_below_compliance`) and judges nothing, because the pump still conducts there since its start path was added.

## Figures

Relock is measured from the per-cycle mean VCO frequency: the time from the register write to the end of the last reference cycle that is more than 0.1% from N_new × 250 MHz, inside a 2 µs window. A run that has not been within 0.1% for its last five cycles gives the whole window and a flag, never a smaller number. Bandwidth and phase margin come from

L(s) = Icp · Kvco · Z(s) · e^(−sT/2) / (N · s),  Z(s) = (R1 + 1/sC1) ∥ 1/sC2,  T = 4 ns,

with Kvco in Hz/V as the local slope of the VCO table at the model's lock vctrl, Icp the mean of the up and down currents at the logic's trim code and that vctrl, and the band and trim that the logic chose. With Kvco in Hz/V no 2π appears in L(s). The model bench takes them after the cold calibration at every N from 10 to 20 and again after every fast-path N change.

The half step (1600 a period) was run against the normal step on the preset case with the synthetic parameters: the N 16 to 17 settling time agreed to better than 1e-6.

The cold starts and relock cases were run at 800, 400, 200 and 100 steps a period on `model/params/tt.json`, `ss.json` and `ff.json` (working tree on top of bc36e0e). At 400 every judged figure came out the same as at 800 at all three corners: the band, trim code and gain counts of each N, every lock time, the fast-path N changes (21, 16 and 23) and their relock times, and bandwidth and phase margin to their printed digits (lock vctrl within 0.04 µV). At 200 the same held at tt and ss, but two relock times at ff moved by one reference cycle (160 to 156 ns and 152 to 148 ns), and at 100 three at ss did, so the cases run at 400. The model's CPU time follows the step count: 179, 92 and 43 s at 800, 400 and 200 for the 11 cold starts and 16 relock cases at ss, on a machine loaded with other runs. The settling run's case keeps 5 ps. It is short, and the loop bench sets it against the transistor settling run in its agreement rows, so we left it alone (its static phase moved by 0.6 fs at 400 steps).

## Continuous lock cases

These cases check that the loop stays locked while temperature and supply move, that a retune to a calibrated N goes straight to its stored band, and that oe never passes an output far from its target. They all run at the 10 ps step of the cold starts, two model processes at a time.

### Temperature and supply after every cold start

The cold start at each N from 10 to 20 does not stop 1 µs after lock any more. At that point it reads band, trim, the two gain counts and status with `read` commands, and every cold-start figure is taken from the trace up to there, so the band, trim, lock time, lock vctrl, gain counts and the two violation counts are those of the plain cold start. We checked this on one binary at commit a25502c, which has the logic's stored calibration and tracking: the plain and the carried-on cases gave identical values for all of these at tt, ss and ff. The earlier bench figures at tt (preset run, cold starts, relock, bandwidth and phase margin) also came out the same as before the new logic was merged. The case then goes on:

| Step | Ramp | Hold |
| --- | --- | --- |
| temperature from the corner's to the far end of −40 to 125 °C (125 °C at tt and ff, −40 °C at ss) | 20 µs | 2 µs |
| temperature back to the corner's | 20 µs | 2 µs |
| supply to 0.735 V | 1 µs | 4 µs |
| supply to 0.665 V | 1 µs | 4 µs |
| supply to 0.735 V | 1 µs | 4 µs |
| supply back to the corner's | 1 µs | 4 µs |

A case counts in `drift_lock_losses` when, after its first lock, status shows lost_lock, range_lost or busy, a force line rises (the band search), locked falls, or a tracking step is still running when the case stops. A tracking step is the time status.tracking is high. Its oe-low gap runs from the fall of oe before it to the rise after it.

### Stored retunes

One run calibrates every N cold, one after another, in the order 10, 15, 20, 14, 19, 13, 18, 12, 17, 11, 16. Each N differs from the one before by at least 30%, more than the fast path's guard allows, so each write takes the cold path. The band is read after each lock. The run then writes 10, 20, 13, 18, 11, 16, 17, 20, 19 and 10, 3 µs apart. At tt, ss and ff these cross bands both ways and contain in-band changes (16 to 17 and 20 to 19 lie inside the guard at all three). Then the temperature goes to the near end of the range at 8.25 °C/µs (skipped at ss and ff, which sit at an end) and across the whole range in 20 µs. After a 2 µs hold the run retunes to 11 (in band or nearly) and 3 µs later to 20.

`retune_stored_ns` is given for every retune whose target's calibrated band differs from the band in use at the write, unless the logic took the fast path and kept its band. It is measured like relock, from the write to the end of the last reference cycle more than 0.1% from N × 250 MHz inside a 2 µs window, and a run that is not within 0.1% for its last five cycles gives the whole window.

### Drift cases of the design review

At N = 16 the VCO is drifted by −15% and by +20% with the `drift` command, 1 µs after lock and ramped over 2 µs, with 8 µs to follow. A third case drifts past a band end. It takes N = 10 drifted up when band 0 lies fewer bands from the cold start at N = 10 than band 15 does from N = 20, and N = 20 drifted down otherwise. The drift puts the target 5% beyond the end band's frequency at the vwin threshold, (1.05 × 2.5 GHz / F(0, lo_ratio · VDD)) − 1 or (0.95 × 5 GHz / F(15, hi_ratio · VDD)) − 1, ramped at 2.5% per µs so that every band step on the way can finish. The bench reports their tracking steps, any loss, and for the last one when range_lost rose and how many cycles after vwin at the band end locked and oe fell. Their frequency error counts in `oe_error_pct`.

### Figures

| Figure | What it is |
| --- | --- |
| `drift_lock_losses` | cold starts carried through the temperature and supply steps that count a loss (above) |
| `oe_error_pct` | the largest \|f/f_target − 1\| of any reference cycle with oe high from its start to its end, over every case the bench runs |
| `retune_stored_ns` | one value per stored retune to another band (above) |
| `drift_tracking_steps` | tracking steps over the cold starts carried through the temperature and supply steps |
| `tracking_gap_ns` | the longest oe-low gap of those tracking steps |

For `oe_error_pct`, f is the cycle's mean VCO frequency and f_target is N × 250 MHz of the last start write. From a start write until status.locked rises again (as the model logs status, on the falling reference edge), only the part above the higher of the old and new targets counts, so a fast-path change passing from 4.0 to 4.25 GHz adds nothing unless it overshoots 4.25 GHz. The cases are the cold starts, the fast-path relock cases, the stored-retune run and the drift cases. The settling run's case has no logic and is left out. A cycle with oe high before any N was written stops the bench.

### Results

These figures come from the model, in bench `model` of the clean-clone sign-off run at commit 8b1f8f2, on block parameters measured on the schematic in the same run (the ring's drift, the window comparators and the preset DAC included).

| Figure | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| drift_lock_losses | 0 | 0 | 0 | 0 |
| drift_tracking_steps | 0 | 5 | 1 | 3 |
| tracking_gap_ns | none | 1420 | 1420 | 1420 |
| retune_stored_ns | 420 to 612 (9 retunes) | 432 to 676 (9 retunes) | 452 to 568 (9 retunes) | 448 to 624 (9 retunes) |
| oe_error_pct | 0.109 | 0.117 | 0.104 | 0.118 |
| Drift past a band end | N 10, +77.5%, 4 steps | N 20, −39.0%, 3 steps | N 10, +20.5%, 0 steps | N 20, −36.6%, 3 steps |
| vwin at the band end to oe low (cycles) | 1.5 | 1.5 | 1.5 | 1.5 |

The −15% and +20% drifts at N = 16 took one tracking step each at every corner, with oe low for 1420 ns and no loss, and the worst oe error at every corner is the +20% drift at N = 16, where the loop runs about 0.1% above its target while it follows the drift with oe high.

Earlier runs on design values for vwin, the DAC and the drift (`python3 benches/model.py --params`, commit a25502c) gave an oe error of 1.4 to 2.2%, all from in-band N changes upward, where the loop overshot the new target with oe high. The logic now drops oe on an upward change until its first good lock window (note "Logic: oe high through the overshoot of an upward N change").
## Mismatch seeds

The model bench also measures the pump of each fixed mismatch seed (seeds 1 to 10, 10 mV sigma `delvtrand` on every device of every cell): `pump_seeds.code_currents` finds the up and down current of every code at VDD/2 from DC runs of bias, cp and ugb on the seeded netlist, which `netlists.seed_netlist` writes from the full netlist, because each parallel copy carries its own offset. Every other run of the bench uses the merged netlist. For each seed and each N from 10 to 20 it then takes the band, trim code and lock vctrl of the nominal cold start, puts in the seed's currents at that code, and prints bw_mhz and pm_deg from L(s) above, under the rows' own names. The trim sees only the oscillator's gain, so this is the bandwidth that a part with that pump would have.

## Results at the corners

These figures come from bench `model` in the clean-clone sign-off run at commit 7e72dd7, which measures the blocks on the transistor schematics at each corner and runs the model with the logic RTL on them. `python3 benches/model.py --params model/params/C.json` gives the same model run on the committed parameter files (made by `make blocks` at commit 538800c, the same cells) without the block runs or the seeds. Bandwidth and phase margin are given after the cold calibration at each N and after every fast-path N change (with the rescaled code at the new lock voltage).

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Band chosen, N = 10 to 20 | 4 to 10 | 6 to 12 | 0 to 7 |
| Trim code | 14 to 16 | 15 to 18 | 14 to 15 |
| Bandwidth (MHz) | 10.89 to 12.07 | 10.61 to 12.17 | 11.16 to 12.46 |
| Phase margin (°) | 63.5 or more | 62.6 or more | 61.4 |
| Bandwidth over seeds 1 to 10 (MHz) | 9.87 to 13.82 | 9.65 to 13.77 | 10.17 to 14.41 |
| Phase margin over seeds 1 to 10 (°) | 62.2 or more | 60.7 or more | 61.0 or more |
| Cold start, write to locked (µs) | 23.7 to 31.1 | 26.9 to 32.2 | 19.5 to 28.0 |
| Fast-path N changes | 20 | 15 | 23 |
| Relock (ns) | 184 to 252 | 228 to 316 | 144 to 168 |

Bench `model` at ss, outside sign-off, on bc36e0e and on the working tree on top of it (merged netlist for every nominal run, stepped divider runs, the pump's operating point, the cases at 200 steps, which gives the same ss figures as 400), both run at the same time on a loaded machine: band 6 to 12, trim 16 to 17, cold start 26.9 to 32.2 µs, 16 fast-path N changes with relock 224 to 340 ns, no lock off target and no pump enable below compliance in both. Over the cold starts, the N changes and the seeds, bandwidth came out 9.712 to 13.772 MHz before and 9.716 to 13.763 MHz after, the least phase margin 60.66° and 60.67°, and the jitter estimate 3.156 and 3.157 ps. These are the ss figures of the last sign-off run. The small moves come from the oscillator table measured on the merged netlist, within 4e-5 of the full one, which can move the slope of a 40 to 66 mV table segment, and so a bandwidth, by about 0.1%. The whole bench took 4981 and 2779 CPU s on that machine, where the same oscillator sweep varied by a factor of two between the runs (the block parameters document has the parts).

The synthetic parameter set in `tests/cases/params_synthetic.json` serves the unit tests only.

## Not modelled

Noise and jitter, the VCO's response within a cycle to the pump pulse (frequency follows vctrl at the start of each step), the detector's dead zone and its skew, the UGB's offset, the divider's retiming delay, and the logic's clock-domain delays beyond those that the RTL itself contains. The pump's currents, its compliance curve and the 2/7 VDD compliance rule stay at the corner's supply when V moves, and the divider does not follow T or V. The comparators have no offset, no kickback onto vctrl and decide at the falling edge itself. The DAC settles only through r_ohm and the filter.
