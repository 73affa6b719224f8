# Control logic

The logic (`rtl/pll_logic.sv` and the modules below it) runs on the 250 MHz reference. It chooses the VCO band, measures the band's gain, sets the pump trim, closes the loop and watches the lock. Feedback edges are counted by a Gray counter clocked by fb, read into the reference domain through two-flop synchronisers. The divider codes m and s leave one register on the falling reference edge, so they change together half a cycle away from the divider's reload.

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

An N change (ctrl written with start while calibrated) takes the fast path when p for the new N lies inside the guard. The fast path launches the new m and s, sets the trim to round(trim_cal · n_new / n_cal) clamped to 1..31, keeps the band and the pump, keeps oe high and sets status.fast. Any other N change is a cold calibration at the new n.

err_range is set by an n outside 10..20, by a search that reaches band 15 short of the target, and by a lock position outside the guard at band 0 or 15 (or after the one band step). The logic then parks the ring in band 0 with cp_en low, force_mid high and oe low, and leaves m and s unchanged. The next valid ctrl write with start clears it and calibrates.

## Registers

| Address | Name | Bits |
| --- | --- | --- |
| 0 | ctrl | [4:0] n (target N), [8] start (write 1 to act, reads 0) |
| 1 | status | [0] calibrated, [1] locked, [2] lost_lock (sticky, write 1 to clear), [3] err_range, [4] busy (search or gain measurement), [5] fast (last N change took the fast path) |
| 2 | band | [3:0] chosen band, writable for test |
| 3 | trim | [4:0] pump code, writable for test |
| 4 | gain_lo | [10:0] count_lo |
| 5 | gain_hi | [10:0] count_hi |

## Logic bench

`benches/logic.py` closes the logic's loops around the loop model (the Verilator build of `model/` with `rtl/`) on the parameter sets `model/params/tt.json`, `ss.json` and `ff.json`, and runs the Icarus reset test. It prints `bench_failures` (failed checks over every case and set) and `reset_unknown_bits`, and lists every check on stderr as PASS or FAIL with its measured value. A missing binary or parameter file, a crashed model run or an unreadable trace stops the bench with a non-zero exit instead.

Every run is also checked for the model's two counted violations (pump_below_compliance, locked_off_target), for the frequency error at each rise of locked (0.4% at most), and at every falling reference edge for a locked bit with cp_en low, calibrated clear or err_range set (locked_consistent).

| Case | Runs a set | Checks |
| --- | --- | --- |
| Cold start, N = 10 to 20 | 11 | locked and calibrated, frequency within 0.1% of N × 250 MHz, trim 2 to 30 and equal to the trim rule, p inside the guard, oe high, m/s = N, force_mid high 512 cycles before cp_en |
| N change | 7 to 9 | N ± 1 from the N with the lowest, middle and highest p, then 10 to 11, 19 to 20 and 10 to 20: locked within 0.1% of the new target, fast path exactly when p_new is inside the guard, and on it the rescaled trim and oe held |
| err_range | 1 | n = 9, 21 and 31 after lock at 16: err_range, band 0, cp_en 0, oe 0, force_mid 1, m/s unchanged; n = 16 with start clears it and the loop locks again |
| Unreachable target | 1 | N = 20 with the VCO table scaled (a derived set) so that no table point reaches 4.5 GHz: err_range, never locked, oe never high, pump off and band 0 at the end |
| Reset in the search | 1 | reset 6 µs after the start, during the search, then start again: cleared by the reset, then the same status, band and trim as a clean start (gain counts within one) and locked at the target |
| Loss of lock | 3 | drift of −1%, +1% and −0.3% after lock, with the trim first written to 0 |
| Start-up | 1 | vctrl from 0 V, 4 µs idle after reset before the start: nothing moves before the start, force_mid until the gain measurement, vctrl forced until the close, vctrl at the close above 2/7 VDD |
| Start writes | 1 | after lock at 16: 16 again, the nearest N inside the guard, 10 followed two cycles later by 20, then 9. Status at every falling edge from the first the bus can read after each write: locked 0 for two lock windows, and the first read shows the path (fast, cold or park). The fast writes keep cp_en and oe high and relock no earlier than 512 cycles after the write, the pair ends locked at 20 and the park holds in every cycle |

In the model the bus holds the ctrl address through the falling edge just after a write, so status is first sampled one cycle after the write. The development testbench (`tests/rtl/tb_logic_unit.sv`) covers that cycle too, and counts every rising edge within two lock windows of a start write at which locked is 1, over 15 start writes of every kind.

The loop follows a 1% drift easily with vctrl inside its range, so the loss-of-lock runs first park the pump at code 0 through the trim register. That holds vctrl as a loop at the end of its range would, and the drift then shows in the counts: −1% and +1% must set lost_lock (sticky until a 1 is written), rerun the search and lock again, and −0.3% must leave lock alone.

## Results

From `make logic` (`python3 benches/logic.py`), working tree on top of commit bc36e0e, on the block parameters that
`make blocks` measured on the transistor schematics (`model/params/tt.json`, `ss.json`, `ff.json`, whose
generated_by entries name commit f4c91cf with changes), logic RTL in the model at 200 steps a reference period:

| Figure | Value |
| --- | --- |
| bench_failures | 0 of 987 checks |
| reset_unknown_bits | 0 |
| Cases | 82 (26 a parameter set, and one on each set built from them) |
| CPU (bench_cpu_s) | 189 s, 127 s on a pool of three, on a machine shared with other runs |

Before the lock-bit fix and the coarser step, the same machine ran the 79 cases of the bench (839 checks, 0 failed) in
656 CPU s, nearly all of it in the model at 5 ps. Every logged event of the 82 runs is the same at 20 ps as at 5 ps
(note "Logic bench: the model's step").

An earlier run on the synthetic set counted 27 failures, all of them pump_below_compliance. At that time the model
counted every reference cycle in which vctrl sat under 2/7 VDD with the pump enabled, and the loop, closed from
mid-supply toward a lock point low in its band, dipped under 0.2 V for about 35 ns. The rule is that the pump is
never enabled under its compliance, which the zero-current state of the pump made a hazard. The pump now has a start
path, and the model counts an enable under 2/7 VDD as a violation and a dip while the loop acquires apart, for
information.

With the fault `tests/faults/lock_loss_upper_bound_only.patch` applied to a copy (the loss-of-lock test keeps only
its upper bound), the −1% drift is never reported at any of the three sets: lost_lock, the rerun of the search, the
sticky bit and the final frequency (−1.00%) fail, 12 failures in all (182 CPU s).
