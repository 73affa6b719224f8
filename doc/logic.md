# Control logic

The logic (`rtl/pll_logic.sv` and the modules below it) runs on the 250 MHz reference. It chooses the VCO band, measures the band's gain, sets the pump trim, closes the loop and watches the lock. It keeps the calibration of every N, so a later retune goes straight to its band, and while locked it steps the band by one when the window comparators (vwin) report vctrl near the end of its range. Feedback edges are counted by a Gray counter clocked by fb, read into the reference domain through two-flop synchronisers. The divider codes m and s leave one register on the falling reference edge, so they change together half a cycle away from the divider's reload. The comparators decide on the falling edge as well and hold their outputs for a cycle, so one flop on the rising edge takes vwin_hi and vwin_lo without a synchroniser.

## Operation

From reset the loop is open: force_mid holds vctrl at mid-supply, cp_en and oe are low, the band is 0 and the divider codes are m = 8, s = 0 (N = 16). Nothing moves until ctrl is written with start.

A cold calibration runs through these states (times in reference cycles):

| State | Lines | Length | What happens |
| --- | --- | --- | --- |
| SETTLE_MID | force_mid | 512 | new m and s launched, vctrl settles at mid-supply |
| SEARCH | force_mid | 8 + 256 a band | band 0 upward; stop at the first band counting 256 or more fb edges, keep it or the band below, whichever is nearer 256 |
| GAIN | force_lo, then force_hi | 512 + 1024 each | count_lo and count_hi, fb edges over 1024 cycles at each tap |
| CHECK | | 1 | predicted lock position against the guard; one band step toward it if outside |
| SETTLE_CLOSE | force_mid | 512 | trim computed, vctrl back to mid-supply |
| CLOSED | none | | force_mid falls and cp_en rises in the same cycle; calibrated = 1 |

A cold start at N = 16, which counts bands 0 to 9 and keeps band 8, takes 512 + 10 × 264 + 2 × 1536 + 512 cycles to close the loop and two lock windows (512 cycles) more to set locked, about 29 µs in all. Note that vctrl is forced all the way from reset to the close, except for one cycle at the end of each gain measurement, when the gain block has released force_hi and the sequencer has not yet raised force_mid. The pump is off then, so vctrl only holds its charge.

The pump trim is

trim = round(1780 / (count_hi − count_lo)), halves rounded up, clamped to 1..31,

and the predicted lock position, in tap units (0 at force_lo, 1 at force_hi), is

p = (1024 · n_new / n_cal − count_lo) / (count_hi − count_lo).

At calibration n_new = n_cal. The band is kept when −0.35 ≤ p ≤ 1.35. For example, counts of 941 and 1045 at N = 16 give trim 17 and p = 0.80.

Lock is judged on back-to-back windows of 256 cycles. Two windows in a row within one count of 256 set locked, and oe follows one cycle later. Once locked, a window two or more counts off clears locked, sets lost_lock and reruns the cold calibration at the current n. The window resolves 1/256, so a frequency error under 0.39% is never reported and one of 0.78% or more always is. Without lock 8 windows after the close, the search reruns, and after 3 such reruns in a row the logic sets err_range.

Every ctrl write with start clears locked on the edge that takes it and restarts the windows, so after any write the next lock takes two fresh windows (at least 513 cycles). The sequencer acts on the write one edge later, when calibrated, fast and err_range, the band, cp_en and force_mid move together. A read of status in the cycle after the write therefore already shows the path that the write took.

An N change (ctrl written with start while calibrated) takes the fast path when p for the new N lies inside the guard. The fast path launches the new m and s, sets the trim to round(trim_cal · n_new / n_cal) clamped to 1..31, keeps the band and the pump and sets status.fast. A downward change keeps oe high, because the loop's overshoot then only runs below the old target. An upward change overshoots the new target (by up to 2.23% at ff in the model on the design-value parameters), so oe falls on the edge that takes the write and comes back at the first good lock window, 258 cycles after the write. If the window after that one is bad before locked rises, the loss is reported as on a locked loop. Any other N change is a cold calibration at the new n.

## Stored calibration

Each cold calibration that closes the loop stores an entry for its N. The entry holds only what cannot be derived: the band and the two gain counts at the entry's own N (26 bits, and a valid bit). Where an entry is read, its counts are multiplied by its N to give F_lo and F_hi. A count times N is the count of a 1024-cycle window at N = 1, so it describes the band at every N. The trim is derived from the counts by the trim rule above. One count × N multiplier pair serves the gain measurement, the stored path and the band step's scan, and the trim divider does every division. A start write then takes one of three paths:

1. the fast path as above, when the loop is closed and p for the new N lies inside the guard;
2. the stored path, when N has an entry and ctrl.recal is 0;
3. the cold calibration otherwise.

Note that recal only bypasses the entry. A write with recal to an N that the fast path accepts still takes the fast path, so code that wants a fresh calibration of every N should park the loop first (a write of n = 9) or use the N order in which no fast path is taken.

The stored path turns the pump and oe off, loads the band from the entry, launches the divider codes and computes the predicted lock position p = (1024 · N − F_lo) / (F_hi − F_lo). The trim is divided out of the entry's counts in 18 cycles and loaded while the preset runs, so the pump comes back on the entry's trim and the retune is no longer than with a stored trim. The trim register shows the old code for those 18 cycles. The preset DAC then drives vctrl to code round(8p + 4), clamped to 0..15, for 96 cycles (PRESET_CYCLES), after which the pump comes back and the lock windows restart. The first window is the count check. Within one count of 256 the loop carries on as after a cold close (locked after the second window and oe a cycle later).

A bad first window with vwin_hi or vwin_lo asserted means the entry's band has drifted since it was stored, for example after the die heated. The band then steps one way, as in tracking below, with the preset predicted from the comparator's threshold, and the next first window judges it. Two such guided steps are allowed, after which the cold calibration runs. A bad window with neither comparator asserted goes straight to the cold calibration. None of these sets lost_lock, since the loop was not locked at this N. For example, the tt calibration at N = 10 stores counts 997 and 1121, read back as F_lo = 9970 and F_hi = 11210, which give p = 0.22 and code 6, and the tt set retunes from N = 20 to N = 10 within 0.1% in 492 ns.

Status.stored shows that the loop runs on a stored entry. It is cleared by any cold calibration, including the fallback after the guided steps. Writing 1s to cal_valid clears those entries.

## Tracking

The comparators act in the closed loop only once the lock detector has finished its first window since the last start, band step or restart. Before that the loop is still recovering its phase, and vctrl can swing past a threshold without any drift. Sixteen reference cycles in a row of vwin_hi (vctrl above 0.725 VDD, the ring too slow) step the band up by one, and sixteen of vwin_lo (below 0.275 VDD) step it down. vctrl then sits at the threshold, p = 26/16 or −10/16 in tap units, so the target is F_lo + p (F_hi − F_lo) from the active counts. The new band takes the counts of any entry that holds it (the one of lowest N) or, without one, the active counts scaled by 1 + 7/64 up or 1 − 13/128 down. The predicted position in the new band sets the preset code as in the stored path.

Status.tracking rises when the step is decided, and the code takes a few cycles to compute with the loop still closed and locked. Then oe and locked fall on the same edge, and one cycle later the band changes, the pump turns off and preset rises for 96 cycles. When the pump returns, the lock windows restart. A good first window raises oe and clears status.tracking, and the active calibration and entry N take the new band, its counts and its trim. Locked follows after the second good window. A borrowed entry's trim is first derived from its counts and then rescaled from its own N (code · N / N_entry), and scaled counts keep the trim in force. A bad first window, or a bad second one before locked is back, is a loss of lock and runs the cold calibration. track_count counts the steps.

The entry that a step stores holds the step's counts at the active N, round(F / N) clamped to 0..2047, which the trim divider computes during the preset after any trim (at most 72 cycles of the 96). For a borrowed band these are the borrowed counts moved to the active N. Note that a later read of this entry derives its trim from these counts like any other. With scaled counts that trim is the rule's value for the scaled gain, not the trim that was in force at the step, and F comes back within N/2 of the scaled value.

A step takes 1 cycle with oe low before the band moves, 96 of preset and 256 for the first window, so oe is low for 355 cycles (1.4 µs), and locked for one window more. The model's lock-loss count takes locked falling with status.tracking set as part of the step.

## Size

The store was 11 entries of 41 bits (band, trim and two 16-bit counts × N), 451 of the logic's 997 flip-flops (design review, R24). It now keeps 26 bits an entry. The predictor's division registers were cut from 28 to 22 bits and its numerator to 24, which is exact for every 16-bit F and target that the sequencer gives. The position check went from 28 to 23 bits for the same reason.

| Figure | Before (3d96908) | After (9979a7e) |
| --- | --- | --- |
| flip-flops, Yosys `synth -top pll_logic` | 997 | 832 |
| Yosys cells | 6672 | 6610 |
| standard cells placed by bench flow (taps included) | 9127 (423 taps) | 8422 (401 taps) |

Logic moved as well as shrank. The store fell from 1058 to 714 Yosys cells and the predictor from 944 to 866, while the trim unit, which now also runs the borrowed trim and the step's two counts, grew from 530 to 686. The worst setup path is now the start write through the entry's count × N into the predictor (see the flow document).

## Out of range

In the closed loop after the first window, vwin_hi at band 15 or vwin_lo at band 0 means no band step can help. While locked or with oe high this acts on the first sample, and otherwise after the usual sixteen (note "Logic: out of range seen late between oe and locked"). locked and oe fall on the next rising edge after the input flop, 1.5 cycles after the comparator's falling edge, lost_lock and range_lost are set and the cold calibration runs. range_lost is sticky like lost_lock.

## Errors

err_range is set by an n outside 10..20, by a search that reaches band 15 short of the target, and by a lock position outside the guard at band 0 or 15 (or after the one band step). The logic then parks the ring in band 0 with cp_en low, force_mid high and oe low, and leaves m and s unchanged. The next valid ctrl write with start clears it and calibrates.

## Registers

| Address | Name | Bits |
| --- | --- | --- |
| 0 | ctrl | [4:0] n (target N), [8] start (write 1 to act, reads 0), [9] recal (calibrate cold even with a stored entry) |
| 1 | status | [0] calibrated, [1] locked, [2] lost_lock (sticky, write 1 to clear), [3] err_range, [4] busy (search or gain measurement), [5] fast (last N change took the fast path), [6] tracking (a band step in progress), [7] stored (the loop runs on a stored entry), [8] range_lost (sticky, write 1 to clear) |
| 2 | band | [3:0] chosen band, writable for test |
| 3 | trim | [4:0] pump code, writable for test |
| 4 | gain_lo | [10:0] count_lo of the last gain measurement |
| 5 | gain_hi | [10:0] count_hi of the last gain measurement |
| 6 | track_count | [7:0] band steps since reset, saturating, read only |
| 7 | cal_valid | [10:0] one bit per N = 10..20 with a stored entry, write 1s to clear those entries |

The fast path's position check uses the counts of the active calibration, which after a stored retune or a band step are those of the entry, not gain_lo and gain_hi.

| Port | Direction | Use |
| --- | --- | --- |
| vwin_hi, vwin_lo | in | window comparators, decided on the falling reference edge |
| preset | out | preset DAC switched onto vctrl |
| preset_code[3:0] | out | DAC tap, (0.300 + 0.025 k) VDD |

## Logic bench

`benches/logic.py` closes the logic's loops around the loop model (the Verilator build of `model/` with `rtl/`) on the parameter sets `model/params/tt.json`, `ss.json` and `ff.json`, and runs the Icarus reset test. It prints `bench_failures` (failed checks over every case and set) and `reset_unknown_bits`, and lists every check on stderr as PASS or FAIL with its measured value. A missing binary or parameter file, a crashed model run or an unreadable trace stops the bench with a non-zero exit instead.

Every run is also checked for the model's two counted violations (pump_below_compliance, locked_off_target), for the frequency error at each rise of locked (0.4% at most), and at every falling reference edge for a locked bit with cp_en low, calibrated clear or err_range set (locked_consistent).

| Case | Runs a set | Checks |
| --- | --- | --- |
| Cold start, N = 10 to 20 | 11 | locked and calibrated, frequency within 0.1% of N × 250 MHz, trim 2 to 30 and equal to the trim rule, p inside the guard, oe high, m/s = N, force_mid high 512 cycles before cp_en |
| N change | 7 to 9 | N ± 1 from the N with the lowest, middle and highest p, then 10 to 11, 19 to 20 and 10 to 20: locked within 0.1% of the new target, fast path exactly when p_new is inside the guard, and on it the rescaled trim, oe held on a downward change, oe low from one cycle after an upward write to 256 to 260 cycles after it, and no cycle with oe high more than 1% above the higher target |
| err_range | 1 | n = 9, 21 and 31 after lock at 16: err_range, band 0, cp_en 0, oe 0, force_mid 1, m/s unchanged; n = 16 with start clears it and the loop locks again |
| Unreachable target | 1 | N = 20 with the VCO table scaled (a derived set) so that no table point reaches 4.5 GHz: err_range, never locked, oe never high, pump off and band 0 at the end |
| Reset in the search | 1 | reset 6 µs after the start, during the search, then start again: cleared by the reset, then the same status, band and trim as a clean start (gain counts within one) and locked at the target |
| Loss of lock | 3 | drift of −1%, +1% and −0.3% after lock, with the trim first written to 0 |
| Start-up | 1 | vctrl from 0 V, 4 µs idle after reset before the start: nothing moves before the start, force_mid until the gain measurement, vctrl forced until the close, vctrl at the close above 2/7 VDD |
| Tracking up and down | 2 | after lock at 16, a drift over 8 µs that asks the calibrated band for vctrl at 0.75 or 0.25 VDD: one band step the right way, preset code by the rule, oe and locked falling on one edge a cycle before the band moves, preset 96 cycles from the band change, oe back 351 to 356 cycles after the move and locked one window after oe, one rise of status.tracking, no lost_lock, no search, track_count 1, frequency error under 1% in every cycle with oe high |
| Out of range | 1 | on a derived set with band 0 at 2.5 GHz at mid-supply, lock at N = 10 and a drift toward 0.25 VDD: no step, locked and oe fall on one edge within two cycles of vwin_lo rising, lost_lock and range_lost set, the search runs |
| Stored | 1 | cold at 10 and 20, then stored retune to 10 (entry's band and trim, one 96-cycle preset with the rule's code, no search, within 0.1% in 1 µs, locked), recal of 20 (search), a stored start at 10 with a drift that leaves the entry's band 5% short (one guided step up with its own preset, no search, no lost_lock, locked at the target), then entry 20 cleared and a start at 20 (search, cal_valid 0x001) |
| Guided limit | 1 | cold at 10 and 20, then a stored start at 10 with a drift that leaves the entry's band and the two above it 5% short: two guided steps, then the search from band 0, no lost_lock, locked at the target |
| Start writes | 1 | after lock at 16: 16 again, the nearest N inside the guard, 10 followed two cycles later by 20, then 9. Status at every falling edge from the first the bus can read after each write: locked 0 for two lock windows, and the first read shows the path (fast, cold or park). The fast writes keep cp_en and oe high and relock no earlier than 512 cycles after the write, the pair ends locked at 20 and the park holds in every cycle |

In the model the bus holds the ctrl address through the falling edge just after a write, so status is first sampled one cycle after the write. The development testbench (`tests/rtl/tb_logic_unit.sv`) covers that cycle too, and counts every rising edge within two lock windows of a start write at which locked is 1, over 15 start writes of every kind.

The loop follows a 1% drift easily with vctrl inside its range, so the loss-of-lock runs first park the pump at code 0 through the trim register. That holds vctrl as a loop at the end of its range would, and the drift then shows in the counts: −1% and +1% must set lost_lock (sticky until a 1 is written), rerun the search and lock again, and −0.3% must leave lock alone.

## Results

From `python3 benches/logic.py --processes 6` at commit 3056e57, on the block parameters that `make blocks` measured on the transistor schematics at that commit (`model/params/tt.json`, `ss.json`, `ff.json`, the ring's drift, the preset DAC and the window comparators included), logic RTL in the model at 200 steps a reference period:

| Figure | Value |
| --- | --- |
| bench_failures | 0 of 1254 checks |
| reset_unknown_bits | 0 |
| Cases | 96 (31 or 30 a parameter set, since the N changes follow the lock positions, and two on each set derived from it) |
| CPU (bench_cpu_s) | 139 s on six processes, on a shared machine |
| Stored retune, write to within 0.1% | 544, 568 and 552 ns at tt, ss and ff |
| Band step, oe low | 355 cycles at every set |
| Upward in-band change, oe low | 257 cycles (oe back 258 cycles after the write) |
| Out of range, vwin_lo to oe and locked low | 1.5 cycles (status read half a cycle later) |

On the block parameters of the ring's bias change (commit cad218c), the clean-clone sign-off run at commit b017e0b gave bench_failures = 0 of 1284 checks over 99 cases, since the N changes follow the new lock positions, and reset_unknown_bits = 0.

With the fault `tests/faults/tracking_step_wrong_way.patch` applied to a copy (the band steps down on vwin_hi and up on vwin_lo), every tracking case loses lock and reruns the search, the guided retunes end in the search, and the bench prints bench_failures = 48.

On branch store, outside sign-off, with the 26-bit entries (commit 9979a7e, the bench run on the same RTL before a comment edit), `python3 benches/logic.py --processes 2` gave bench_failures = 0 of 1254 checks, reset_unknown_bits = 0 and exactly the same measured value for every check as at commit 3d96908, including the stored retunes of 544, 568 and 552 ns. The CPU was 147.3 s against 157.6 s for 3d96908 run the same way just before it. The two fault patches on copies of 9979a7e gave bench_failures = 12 (lock_loss_upper_bound_only, 156.8 CPU s) and 48 (tracking_step_wrong_way, 153.5 CPU s).

An earlier run on the synthetic set counted 27 failures, all of them pump_below_compliance. At that time the model
counted every reference cycle in which vctrl sat under 2/7 VDD with the pump enabled, and the loop, closed from
mid-supply toward a lock point low in its band, dipped under 0.2 V for about 35 ns. The rule is that the pump is
never enabled under its compliance, which the zero-current state of the pump made a hazard. The pump now has a start
path, and the model counts an enable under 2/7 VDD as a violation and a dip while the loop acquires apart, for
information.

With the fault `tests/faults/lock_loss_upper_bound_only.patch` applied to a copy (the loss-of-lock test keeps only
its upper bound), the −1% drift is never reported at any of the three sets: lost_lock, the rerun of the search, the
sticky bit and the final frequency (−1.00%) fail, 12 failures in all (182 CPU s).
