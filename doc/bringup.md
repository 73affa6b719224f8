# Bring-up code

The bring-up code in `sw/` is the part of a tile's power manager firmware that runs the PLL. It is C11, built with gcc (`-O2 -Wall -Wextra -Werror`), and talks to the logic only through its eight registers. `make bringup` runs it against the loop model, the logic RTL in Verilator with every analog block as its equation, so the register sequences below are exercised on the same logic that the logic bench checks. The code calibrates every N once at boot, walks the tile through its operating points by stored retunes, steps the supply and ramps the die temperature while the loop holds lock, and parks the tile whenever a retune cannot lock. Every step prints one line, and the program exits non-zero if any step failed.

| File | Contents |
| --- | --- |
| `sw/pll_regs.h` | register map and the logic's own numbers (N range, gain window, guard) |
| `sw/bus.h` | register access: write, read, wait in reference cycles, and the tile's supply, temperature and ring drift |
| `sw/bus_model.c` | that access on the model, through two pipes |
| `sw/gains.c`, `sw/gains.h` | the ring's measured supply and temperature gains per band, read from the gains file |
| `sw/tile.c`, `sw/tile.h` | retune, supply and temperature steps, error clearing and park, with their bounds |
| `sw/bringup.c` | the boot, the walk and the command line |
| `sw/params_text.py` | the model's plain-number parameter file and the gains file from a JSON set |

## Registers used

| Address | Name | Use |
| --- | --- | --- |
| 0 | ctrl | N in [4:0], start in [8], recal in [9] (calibrate cold although an entry exists) |
| 1 | status | calibrated, locked, lost_lock, err_range, busy, fast, tracking, stored, range_lost in bits 0 to 8 |
| 2, 3 | band, trim | read after every lock for the printout and the checks |
| 4, 5 | gain_lo, gain_hi | the counts behind the logic's in-band check |
| 6 | track_count | tracking steps since reset, saturating at 255 |
| 7 | cal_valid | one bit per N = 10 to 20 with a stored entry |

## Boot

The boot calibrates N = 10 to 20 in turn, each from cold. A start with the loop closed and the new N inside the gain window's guard takes the in-band path and writes no entry, so the code parks the tile (below) before every N and then writes ctrl with start and N, adding recal where cal_valid already shows an entry. Each calibration is waited for as in a retune. The line printed for each N gives its band, trim, time to lock and its lock position p = (1024 − count_lo) / (count_hi − count_lo) in tap units. After N = 20, cal_valid must read 0x7ff, and any other value fails the boot.

## Retuning

A retune to N runs this register sequence:

1. An N outside 10 to 20 is refused before anything is written, and the tile is parked.
2. status and cal_valid are read to predict the path. If the loop is calibrated, gain_lo and gain_hi are read and the lock position p = (1024 · N / N_counts − count_lo) / (count_hi − count_lo) is computed in the logic's own integer form, where N_counts is the N of the calibration or stored retune behind those counts. The in-band path is due when p lies inside −0.35 to 1.35. Otherwise the stored path is due when cal_valid has N and recal is not set, and the cold path in every other case.
3. ctrl is written with start, recal and N.
4. On the first rising edge after the write, status and ctrl are read. This read already shows the path (fast for in-band, stored for a stored entry, neither for a search). status must not read locked, ctrl must read back N, and the path must be the one predicted.
5. After a search, status is polled until calibrated or err_range. On the stored path it is polled until locked. If busy or err_range shows first, the stored entry failed its count check and the logic fell back to a search, which the code then waits for as after a cold start and reports as "fallback".
6. status is polled until locked.
7. band and trim are read. After a stored retune the band must be the band of the entry, as the code last read it for that N.

For example, after the boot a retune from N = 20 to N = 16 at tt finds p outside the guard and bit 6 of cal_valid set, so it takes the stored path. The logic loads band 8 and trim 15 from the entry and presets vctrl, and locked is read 2.51 µs after the write.

Any failure in this sequence (a wrong read-back, a wrong path, no calibration, err_range or no lock within its bound) parks the tile, and the error line ends in "tile parked".

## Supply and temperature

A supply step is a command to the tile's regulator (the model's `supply` command), and a temperature change is the model's `temp` command. Both ramp linearly. The regulator slews 35 mV/µs, so a step of 35 mV takes 1 µs. The die is ramped at 10 °C/µs, far faster than any die heats, to keep the model run short. The loop follows either rate easily, and a faster ramp is the harder case.

Before each step the code reads N, status, track_count and band. It prints the frequency shift that the ring sees at the locked band and a fixed control voltage,

shift = g(band, new) / g(band, old) − 1,

where g is the measured ratio of the parameter set's drift section (supply_ratio over supplies_v, temp_ratio over temps_c), linear between the measured points and held beyond them, as the model uses it. For example, at tt in band 8 a step from 0.7 V to 0.665 V gives −2.32% and a ramp from 25 °C to 125 °C gives +5.18%.

The loop must hold lock through the change. status is polled for the ramp's length plus the lock bound, and while tracking shows after that for at most another lock bound. Every poll must read locked with lost_lock and range_lost clear. Afterwards track_count gives the tracking steps taken. The band must not have moved against the shift (a faster ring takes a lower band), and it can move by at most one band for each tracking step.

A loss of lock fails the step. The code reports whether lost_lock or range_lost was set, clears both by writing them back (the write must clear them), and waits for the search that the logic runs by itself at the same N, so the walk can go on. If that search ends in err_range the tile is parked.

The model's `drift` command moves the ring by a fraction at a fixed control voltage. The code uses it only to run a lock out of range, at 2% a microsecond from the nominal ring, because the model's drift always starts there.

## Errors and the park

The logic has no park command of its own, but it parks the tile on any N outside 10 to 20. So the code parks by writing ctrl with start and N = 0. The logic then holds band 0, pump off, vctrl at mid-supply and the output gated (oe low), sets err_range and leaves m and s alone. The code checks err_range set, calibrated and locked clear and band 0. The next retune to a valid N clears err_range and takes the stored or cold path.

| Error | Printed as | Tile after |
| --- | --- | --- |
| N outside 10 to 20 | "N 21 is outside 10 to 20: refused, tile parked" | parked, N never written |
| err_range after a search | "N 20 (5.00 GHz) is out of the bands' reach: err_range after calibration, tile parked" | parked |
| no calibration or no lock within the bound | "N 16: no lock within 40 polls, tile parked" | parked |
| lock lost in a supply or temperature step | "supply step to 0.665 V at N 16: lock lost (lost_lock), relocked by a search" | relocked, or parked after err_range |
| lock run out of range (band 15 with vwin_hi, or band 0 with vwin_lo) | "... lock lost (range_lost, lost_lock), N 20 (5.00 GHz) is out of the bands' reach ..., tile parked" | parked |

## Bounds

Every bound is a count of polls. A poll is a wait of 32 reference cycles and a status read, and a read in the model takes the next rising edge, so a poll is 33 cycles (132 ns).

| Wait | Count | Cycles | Time |
| --- | --- | --- | --- |
| after the power-on reset | 5 cycles | 5 | 20 ns |
| calibration (a search) | 400 polls | 13 200 | 52.8 µs |
| lock | 40 polls | 1 320 | 5.28 µs |
| supply or temperature step | ramp / 32 + 40 polls, then up to 40 while tracking | 1 551 for a 1 µs ramp | 6.2 µs |

The longest calibration searches all 16 bands and steps one band after the gain check: 512 + 16 × 264 + 2 × 3072 + 512 cycles and two check cycles, 11 394 cycles (45.6 µs), inside the bound with 16% to spare. The logic declares lock after two good windows of 256 cycles, so a lock usually takes 512 to 768 cycles after the close. A stored retune adds the 96 preset cycles to that. The logic reruns the search itself after 8 windows without lock (2048 cycles), and the lock bound lies between the two, so a loop that does not lock is reported before the logic retries.

## Link to the model

The model reads its commands from the case file with `$fscanf`, one at a time, so it can be driven interactively through a pipe. For register reads it has one more command and one more plusarg:

| Command or plusarg | Action |
| --- | --- |
| `read delay address` | after delay, waits for the rising reference edge, samples register address 1 ps later (as `wait_locked` does) and writes `R time address value` to the reply file, flushed at once |
| `+reply=FILE` | the reply file, needed only by `read` |

The program starts the model itself with fork and exec. The case file and the reply file are the ends of two pipes, passed as `/dev/fd/N`, and the model's output goes to `model.log` beside `trace.txt` in the run folder. A write is the model's `write` command, a wait is carried as the delay of the next command, and the supply, temperature and ring drift are `supply`, `temp` and `drift`. The link first sends `vctrl 0 0` and a 20 ns reset, as the model bench does.

Our own pipe ends are close-on-exec, so the model sees the end of its case file as soon as the program closes it or dies. A model that ends early (a `$fatal`, a crash, a missing binary) closes its reply pipe, and the pending read sees the end of the file. A reply that is not exactly `R`, a non-negative time no earlier than the last one, the address asked for and a 16-bit value on one whole line is garbled. Either ends the program at once with status 2 and the tail of the model log. At the end the program sends `stop`, closes the case pipe and requires exit status 0 and no `%Error` or `%Fatal` in the log. A model that stays alive and stops answering is not detected, because no wall-time limit is put on a read.

The gains file is written by `sw/params_text.py` from the JSON set's `vdd`, `temp` and `drift` section, as keyed lines (`vdd`, `temp`, `temps_c`, `supplies_v`, then 16 rows each of `temp_ratio` and `supply_ratio`, each row led by its band, and `end`). The code reads it strictly in that order. A missing file, a missing or extra number, a row out of order, a ratio that is not positive, points that do not ascend or text after `end` end the program with status 2 before the model starts.

| Exit status | Meaning |
| --- | --- |
| 0 | every step locked within its bound and held lock through every change |
| 1 | at least one step failed (refused N, err_range, no calibration or no lock within the bound, a path against the prediction, a register read back wrong, lock lost in a supply or temperature step, a band step against the shift) |
| 2 | the model link failed, the gains file could not be read, or the model run did not end cleanly |
| 64 | bad command line, or a supply or temperature step without a gains file |

`bringup --model BINARY --params FILE --gains FILE --folder DIR` runs the whole walk. `--boot`, `--n N`, `--recal N`, `--supply VOLTS`, `--temp CELSIUS` and `--drift PERCENT` (repeatable, in order) run only those steps, and `--lock-polls COUNT` sets the lock bound.

## The walk

From the reset the walk boots the tile, which ends locked at N = 20, then reaches every N once more by a stored or in-band retune, and then moves the supply with N as a voltage and frequency controller would. Going down, N is lowered before the supply, and going up the supply is raised first. Last, it retunes to the N whose boot lock position lay farthest from the middle of its tap range, where a temperature change reaches vwin soonest, and ramps the die from 25 °C to 125 °C, down to −40 °C and back to 25 °C.

| Step | Action |
| --- | --- |
| 1 to 11 | boot, N = 10 to 20 from cold |
| 12 | cal_valid must read 0x7ff |
| 13 to 23 | N = 16, 17, 12, 19, 10, 14, 20, 11, 18, 13, 15 |
| 24 to 27 | N = 12, supply to 0.665 V, N = 10, N = 14 |
| 28 to 31 | supply to 0.7 V, then 0.735 V, N = 20, N = 17 |
| 32, 33 | supply to 0.665 V, then back to 0.7 V |
| 34 | N with its boot lock farthest from mid-range |
| 35 to 37 | temperature to 125 °C, −40 °C, 25 °C |

## Results at tt

From `make bringup CORNER=tt` at commit 3056e57: the model on `model/params/tt.json` as committed there, with the logic RTL. Every section of its block parameters, the ring's drift at both window thresholds, the preset DAC and the window comparators included, was measured by `make blocks` on the transistor schematics at that commit. Every time comes from the model and is counted from the status read at the first edge after the write to the first poll that saw locked. In the boot rows p is the lock position of the calibration itself, and in the later rows it is the new N against the counts active before the write.

| Step | Action | Path | p | Band | Trim | Time to lock (µs) | Ring shift, tracking steps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | boot, N = 10 | search | +0.23 | 4 | 14 | 23.77 |  |
| 2 | boot, N = 11 | search | +0.12 | 5 | 14 | 24.83 |  |
| 3 | boot, N = 12 | search | +0.86 | 5 | 15 | 25.88 |  |
| 4 | boot, N = 13 | search | +0.66 | 6 | 15 | 26.94 |  |
| 5 | boot, N = 14 | search | +0.35 | 7 | 14 | 26.94 |  |
| 6 | boot, N = 15 | search | +0.94 | 7 | 15 | 28.00 |  |
| 7 | boot, N = 16 | search | +0.56 | 8 | 15 | 29.05 |  |
| 8 | boot, N = 17 | search | +0.23 | 9 | 14 | 29.05 |  |
| 9 | boot, N = 18 | search | +0.71 | 9 | 15 | 30.11 |  |
| 10 | boot, N = 19 | search | +0.24 | 10 | 14 | 30.11 |  |
| 11 | boot, N = 20 | search | +0.67 | 10 | 15 | 31.16 |  |
| 12 | cal_valid | read 0x7ff |  |  |  |  |  |
| 13 | N = 16 | stored | −1.04 | 8 | 15 | 2.51 |  |
| 14 | N = 17 | in-band | +1.09 | 8 | 16 | 2.12 |  |
| 15 | N = 12 | stored | −1.55 | 5 | 15 | 2.51 |  |
| 16 | N = 19 | stored | +6.01 | 10 | 14 | 2.51 |  |
| 17 | N = 10 | stored | −3.58 | 4 | 14 | 2.51 |  |
| 18 | N = 14 | stored | +3.53 | 7 | 14 | 2.51 |  |
| 19 | N = 20 | stored | +3.92 | 10 | 15 | 2.51 |  |
| 20 | N = 11 | stored | −3.17 | 5 | 14 | 2.51 |  |
| 21 | N = 18 | stored | +5.33 | 9 | 15 | 2.51 |  |
| 22 | N = 13 | stored | −1.66 | 6 | 15 | 2.51 |  |
| 23 | N = 15 | stored | +1.98 | 7 | 15 | 2.51 |  |
| 24 | N = 12 | stored | −0.83 | 5 | 15 | 2.51 |  |
| 25 | supply 0.700 to 0.665 V at N = 12 |  |  | 5 |  | held | −2.85%, 0 |
| 26 | N = 10 | stored | −0.61 | 4 | 14 | 2.51 |  |
| 27 | N = 14 | stored | +3.53 | 7 | 14 | 2.51 |  |
| 28 | supply 0.665 to 0.700 V at N = 14 |  |  | 7 |  | held | +2.72%, 0 |
| 29 | supply 0.700 to 0.735 V at N = 14 |  |  | 7 |  | held | +2.05%, 0 |
| 30 | N = 20 | stored | +3.92 | 10 | 15 | 2.51 |  |
| 31 | N = 17 | stored | −0.61 | 9 | 14 | 2.51 |  |
| 32 | supply 0.735 to 0.665 V at N = 17 |  |  | 9 |  | held | −4.16%, 0 |
| 33 | supply 0.665 to 0.700 V at N = 17 |  |  | 9 |  | held | +2.47%, 0 |
| 34 | N = 15 | stored | −0.72 | 7 | 15 | 2.51 |  |
| 35 | temperature 25 to 125 °C at N = 15 |  |  | 7 |  | held | +5.37%, 0 |
| 36 | temperature 125 to −40 °C at N = 15 |  |  | 7 |  | held | −8.18%, 0 |
| 37 | temperature −40 to 25 °C at N = 15 |  |  | 7 |  | held | +3.36%, 0 |

All 37 steps passed. The 11 searches of the boot lock 23.8 to 31.2 µs after the write. Every stored retune locks 2.51 µs after the write, which is the 96 preset cycles and the lock detector's first window and two good windows. The in-band change from 16 to 17 locks in 2.12 µs. No stored retune fell back to a search, not even the two at 0.665 V on entries calibrated at 0.7 V. With the measured supply gains the supply steps move the ring by −4.16% to +2.72%, and the temperature ramp by −8.18% to +5.37%. The loop held lock through all of them without a tracking step, because no lock of this walk came within reach of vwin. The model counted no pump enable below compliance and no lock off target.

Tracking and a lock run out of range are exercised by the tests below on the model's `drift` command. At N = 20, a −12% drift over 6 µs is followed by one tracking step from band 10 to 11 with lock held, and a −45% drift over 22.5 µs takes the band up five steps to 15, where range_lost and lost_lock are set, the search that follows ends in err_range and the tile is parked.

## Tests

`tests/test_bringup.py` compiles the code with the flags above and runs it on short sequences, on the model or on stand-ins in Python that answer the reads:

- N = 16 then 17 locks by a search and then in band, at 4.25 GHz in the trace.
- the boot calibrates N = 10 to 20 by searches (band 4 at N = 10, 8 at 16, 10 at 20), cal_valid reads 0x7ff, N = 12 and 20 are stored retunes to the boot's own band and trim within 4 µs, and recal at 16 searches again.
- N = 9 and N = 21 after lock at 16 are refused without a write and park the tile (err_range, band 0, pump off, output gated, m and s still 16).
- N = 20 on `tests/cases/bringup/tt_slow.json`, where every VCO frequency of the tt set is halved (written by `slow_params.py` beside it), gives err_range and the unreachable-target error.
- a lock bound of 2 polls makes the program park the tile and exit with status 1.
- supply steps to 0.665, 0.735 and 0.7 V and a temperature ramp to 125 °C and −40 °C hold lock at N = 16, with the shifts of the tt set's own ratios.
- a slow −12% drift of the ring is followed by tracking steps up, with lock held, and a drift that runs the lock out of range at N = 20 reports range_lost and parks the tile.
- on a stand-in locked in band 8, with the ratios of `tests/cases/bringup/gains.json` (written by `gains_params.py` beside it, different in every band), the printed shifts are −3.00, +1.55, +3.55, +5.00 and −8.57% and the ramps 1, 0.5, 1.5, 10 and 16.5 µs.
- a stand-in whose band steps against the shift (up on a faster ring, down on a slower one) and one that loses lock in a supply step exit with status 1.
- the gains writer refuses a missing, short, unordered, non-positive or non-finite section, and the code refuses twelve garbled gains files with status 2.
- a stand-in model whose status reads locked right after the write fails the step with status 1.
- the model's `read` answers with the registers of a known cold start, and stops without `+reply`.
- garbled replies, a model that exits without a reply, a missing model and a missing parameter file end the program with status 2.
