# Bring-up code

The bring-up code in `sw/` is the part of a tile's power manager firmware that retunes the PLL. It is C11, built with gcc (`-O2 -Wall -Wextra -Werror`), and talks to the logic only through its six registers. `make bringup` runs it against the loop model, the logic RTL in Verilator with every analog block as its equation, so the register sequence below is exercised on the same logic that the logic bench checks. The code writes N, waits for the calibration, polls lock and walks the tile through every N and a voltage and frequency sequence. Every step prints one line, and the program exits non-zero if any step did not lock within its bound.

| File | Contents |
| --- | --- |
| `sw/pll_regs.h` | register map and the logic's own numbers (N range, gain window, guard) |
| `sw/bus.h` | register access: write, read, wait in reference cycles, and the supply |
| `sw/bus_model.c` | that access on the model, through two pipes |
| `sw/tile.c`, `sw/tile.h` | retune, supply step and park, with their bounds |
| `sw/bringup.c` | the walk and the command line |
| `sw/params_text.py` | the model's plain-number parameter file from a JSON set, as the model driver writes it |

## Retuning

A retune to N runs this register sequence:

1. An N outside 10 to 20 is refused before anything is written, and the tile is parked (below).
2. If the tile has a calibration, gain_lo and gain_hi are read and the lock position p = (1024 · N / N_cal − count_lo) / (count_hi − count_lo) is predicted, in the logic's own integer form.
3. ctrl is written with start and N.
4. On the first rising edge after the write, status and ctrl are read. The logic clears locked on the edge that takes the write and sets calibrated, fast and err_range on the next one, so this read already shows the new path. status must not read locked, ctrl must read back N, and status.fast says whether the logic took the in-band path, which must agree with p inside −0.35 to 1.35.
5. After a search, status is polled until calibrated or err_range. With err_range the step fails with "out of the bands' reach" and the tile stays parked. Otherwise gain_lo and gain_hi are read for the next prediction.
6. status is polled until locked.
7. band and trim are read for the printout.

For example, a cold start at N = 16 writes ctrl = 0x110 and at tt reads calibrated after about 27 µs, locked 2 µs later, band 8 and trim 15. A change to 17 then has p = 1.07, so the logic keeps band 8, rescales the trim to 16 and sets fast.

The logic has no park command of its own, but it parks the tile on any N outside 10 to 20. So the code parks by writing ctrl with start and N = 0. The logic then holds band 0, pump off, vctrl at mid-supply and the output gated, sets err_range and leaves m and s alone. The code checks err_range set, calibrated and locked clear and band 0. The next retune to a valid N clears err_range and calibrates from cold.

A supply step is a command to the tile's regulator (the `drift` command of the model). The loop follows a small step by itself, so the code polls status through the ramp and for the lock bound after it and expects locked with lost_lock clear. A step that the loop cannot follow sets lost_lock, and the logic reruns the calibration at the same N. The code then waits for it as after a search, clears lost_lock by writing 1 to it, and reports the time to lock from the start of the step.

## Bounds

Every bound is a count of polls. A poll is a wait of 32 reference cycles and a status read, and a read in the model takes the next rising edge, so a poll is 33 cycles (132 ns).

| Wait | Count | Cycles | Time |
| --- | --- | --- | --- |
| after the power-on reset | 5 cycles | 5 | 20 ns |
| calibration (a search) | 400 polls | 13 200 | 52.8 µs |
| lock | 40 polls | 1 320 | 5.28 µs |
| supply step | ramp / 32 + 40 polls | 1 551 for a 1 µs ramp | 6.2 µs |

The longest calibration searches all 16 bands and steps one band after the gain check: 512 + 16 × 264 + 2 × 3072 + 512 cycles and two check cycles, 11 394 cycles (45.6 µs), inside the bound with 16% to spare. The logic declares lock after two good windows of 256 cycles, so a lock usually takes 512 to 768 cycles after the close. It reruns the search itself after 8 windows without lock (2048 cycles), and the lock bound lies between the two, so a loop that does not lock is reported before the logic retries.

## Link to the model

The model reads its commands from the case file with `$fscanf`, one at a time, so it can be driven interactively through a pipe. For register reads it has one more command and one more plusarg:

| Command or plusarg | Action |
| --- | --- |
| `read delay address` | after delay, waits for the rising reference edge, samples register address 1 ps later (as `wait_locked` does) and writes `R time address value` to the reply file, flushed at once |
| `+reply=FILE` | the reply file, needed only by `read` |

The program starts the model itself with fork and exec. The case file and the reply file are the ends of two pipes, passed as `/dev/fd/N`, and the model's output goes to `model.log` beside `trace.txt` in the run folder. A write is the model's `write` command, a wait is carried as the delay of the next command, and the supply is `drift`. The link first sends `vctrl 0 0` and a 20 ns reset, as the model bench does.

Our own pipe ends are close-on-exec, so the model sees the end of its case file as soon as the program closes it or dies. A model that ends early (a `$fatal`, a crash, a missing binary) closes its reply pipe, and the pending read sees the end of the file. A reply that is not exactly `R`, a non-negative time no earlier than the last one, the address asked for and a 16-bit value on one whole line is garbled. Either ends the program at once with status 2 and the tail of the model log. At the end the program sends `stop`, closes the case pipe and requires exit status 0 and no `%Error` or `%Fatal` in the log. A model that stays alive and stops answering is not detected, because no wall-time limit is put on a read.

| Exit status | Meaning |
| --- | --- |
| 0 | every step locked within its bound |
| 1 | at least one step did not lock (refused N, err_range, no calibration or no lock within the bound, a path against the prediction) |
| 2 | the model link failed, or the model run did not end cleanly |
| 64 | bad command line |

`bringup --model BINARY --params FILE --folder DIR` runs the whole walk. `--n N` and `--supply PERCENT` (repeatable, in order) run only those steps, and `--lock-polls COUNT` sets the lock bound.

## The walk

From the reset the walk retunes to every N from 10 to 20 in turn, then runs a voltage and frequency sequence from N = 20. Going down, N is lowered before the supply, and going up the supply is raised first. The sequence has in-band changes, which keep the band, and out-of-band changes, which rerun the search, at each supply level.

| Step | Action |
| --- | --- |
| 1 to 11 | N = 10, 11, ... 20 |
| 12, 13 | N = 19, then 18 |
| 14 | supply down, ring −2% over 1 µs |
| 15 to 17 | N = 14, 13, 12 |
| 18 | supply back to nominal |
| 19 | supply up, ring +2% over 1 µs |
| 20, 21 | N = 17, then 18 |
| 22 | N = 16 |
| 23 | supply back to nominal |

We assume that a supply step moves the ring's frequency by 2% at a fixed control voltage. This is an assumption, not a measurement, since the oscillator bench has not been run over supply. The model's `drift` ramps from the nominal ring, so each return to nominal is an instant step of 2%.

## Results at tt

From `make bringup` (CORNER = tt), working tree on top of commit bc36e0e: the model on `model/params/tt.json` as committed (the block parameters that `make blocks` measured on the transistor schematics, at commit f4c91cf with changes by its generated_by entry), with the logic RTL. Every time comes from the model and is counted from the status read at the first edge after the write, or from the start of the ramp for a supply step, to the first poll that saw locked.

| Step | Action | Path | p | Band | Trim | Time to lock (µs) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | N = 10 | search |  | 4 | 14 | 23.77 |
| 2 | N = 11 | in-band | +1.04 | 4 | 15 | 2.12 |
| 3 | N = 12 | search | +1.87 | 5 | 15 | 25.88 |
| 4 | N = 13 | search | +1.59 | 6 | 15 | 26.94 |
| 5 | N = 14 | in-band | +1.31 | 6 | 16 | 2.12 |
| 6 | N = 15 | search | +1.97 | 7 | 15 | 28.00 |
| 7 | N = 16 | search | +1.52 | 8 | 15 | 29.05 |
| 8 | N = 17 | in-band | +1.07 | 8 | 16 | 2.12 |
| 9 | N = 18 | search | +1.60 | 9 | 15 | 30.11 |
| 10 | N = 19 | in-band | +1.16 | 9 | 16 | 2.12 |
| 11 | N = 20 | search | +1.63 | 10 | 15 | 31.16 |
| 12 | N = 19 | in-band | +0.21 | 10 | 14 | 2.12 |
| 13 | N = 18 | in-band | −0.21 | 10 | 14 | 2.12 |
| 14 | supply −2% |  |  | 10 | 14 | held |
| 15 | N = 14 | search | −1.90 | 7 | 15 | 26.94 |
| 16 | N = 13 | in-band | −0.09 | 7 | 14 | 2.12 |
| 17 | N = 12 | search | −0.69 | 6 | 14 | 25.88 |
| 18 | supply nominal |  |  | 6 | 14 | held |
| 19 | supply +2% |  |  | 6 | 14 | held |
| 20 | N = 17 | search | +3.53 | 8 | 15 | 29.05 |
| 21 | N = 18 | search | +1.41 | 9 | 15 | 30.11 |
| 22 | N = 16 | search | −0.42 | 8 | 14 | 28.00 |
| 23 | supply nominal |  |  | 8 | 14 | held |

Every one of the 23 steps locked within its bound. The 12 searches lock 23.8 to 31.2 µs after the write, as the cold starts of the model bench do. An in-band change shows locked after 2.12 µs, because the logic restarts its lock detector and needs two windows. The loop itself settles within 0.1% far sooner, in 184 to 252 ns at tt (Loop model, Results at the corners). The model covered 373 µs. The run took 142 s of wall time and 78 s of CPU (77 s in the model) on a machine shared with other runs, about 12 runnable processes on 8 cores.

The same walk on the committed ss and ff parameter files (the program run by hand, outside `make`) also locked every step. There were 13 searches (26.9 to 32.2 µs) at ss and 9 (19.6 to 28.0 µs) at ff, against 12 at tt, because p moves with the gain counts of each corner.

## Tests

`tests/test_bringup.py` compiles the code with the flags above and runs it on short sequences, each well under a minute:

- N = 16 then 17 locks by a search and then in band, at 4.25 GHz in the trace.
- N = 9 and N = 21 after lock at 16 are refused without a write and park the tile (err_range, band 0, pump off, output gated, m and s still 16).
- N = 20 on `tests/cases/bringup/tt_slow.json`, where every VCO frequency of the tt set is halved (written by `slow_params.py` beside it), gives err_range and the unreachable-target error.
- a lock bound of 2 polls makes the program exit with status 1.
- a stand-in model whose status reads locked right after the write fails the step with status 1.
- a −20% supply step loses lock, reruns the search and locks in another band, and a +2% step holds lock.
- the model's `read` answers with the registers of a known cold start, and stops without `+reply`.
- garbled replies, a model that exits without a reply, a missing model and a missing parameter file end the program with status 2.
