Design review
=============

The plan was reviewed by reading, before any circuit was drawn, against the specification and the budgets. Each
finding below has a failing case that was worked through in arithmetic or with an event-driven loop model, never with a
circuit simulation. The plan was fixed for every finding, and no limit of the specification was eased. The last
column names the bench or run that covers the finding. Where that bench belongs to work not built yet (the jitter
budget), the row says so, and the item stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band plan of 2.0 to 6.0 GHz at tt tops out at 4.24 GHz at ss (3.53 GHz with capacitors +20%) and bottoms
       out at 2.77 GHz at ff (3.46 GHz with capacitors −20%), so the range is missed at both corners.
     - blocking
     - The bank is planned against the corner spread: 1.45 GHz or lower to 7.5 GHz or higher at tt, with the top
       band loaded mostly by devices and wire.
     - Bench ``vco`` at tt, ss, ff and ss_wire2 (rows band_low, band_high and their stretch rows), with seeds 1 to
       10. At the crossings (``crossings.md``) band 0 reaches 0.95 to 2.27 GHz and band 15 7.52 to 9.99 GHz.
   * - 2
     - Reading the overlap as "span = 1.08 × step" gives 0.56% overlap, against 8% as a frequency ratio. A binary
       bank also leaves a 26% step at the top.
     - blocking
     - Each band tunes over at least 1.08 times the ratio to the next (1.25 planned). The 4-bit code is decoded to
       15 thermometer lines whose capacitors give equal ratios.
     - Bench ``vco`` prints every adjacent overlap by the limits' formula (row band_overlap) at every corner.
   * - 3
     - With a 4 µA unit and R1 = 3 kΩ, code 31 reaches only 4.4 to 7.9 MHz, below the 8 MHz floor.
     - blocking
     - 6 µA unit, R1 = 4 kΩ, about 100 µA at mid-code for Kvco/f near 0.75 per volt.
     - Bench ``model`` measures the current per code at each corner and prints the trim code beside bw_mhz for
       every N from 10 to 20 (rows bandwidth_low, bandwidth_high). The logic bench fails on a code of 1 or 31.
   * - 4
     - The first filter gave 55.1° at tt but 50.0° at ss at 13.5 MHz and 45.7° at 16 MHz, because the trim holds
       fc but not the RC products (×1.44 at ss).
     - major
     - R1 = 4 kΩ, C1 = 20 pF, C2 = 0.5 pF, giving 57.8° or more over 8 to 16 MHz at all three RC corners.
     - Cell ``lpf`` carries these values. Bench ``model``, rows phase_margin and relock at every corner.
   * - 5
     - The gain is a secant between fixed taps while the loop locks anywhere in the range. With I ∝ (V − Vt)^α the
       local slope is 0.25 to 1.75 of the secant, so fc lands anywhere from 2.8 to 19.8 MHz, and a model built on
       the secant would pass by construction.
     - major
     - Resistor-degenerated V-to-I, linear within ±15%. Bandwidth and margin use the local slope at the lock
       voltage. The gain is counted over 1024 cycles a tap.
     - Bench ``vco`` prints the local gain every 25 mV of every band. Bench ``loop`` sets its trim and its spur
       estimate from the local slope at the lock voltage. Bench ``model`` takes Kvco as the local slope of its
       table at each N's lock voltage, which lands from the bottom to the top of the bands.
   * - 6
     - Search overshoot puts 3.1 GHz on counters specified to 2.5 GHz, and a binary search visits the top band
       (8.3 GHz at ff). A counter that drops edges walks the search to the top band.
     - major
     - The search runs from the slowest band upward. The whole divider chain works to 7 GHz at its input at every
       corner. The model's divider drops counts above its measured limit.
     - Bench ``model`` counts every N from 10 to 20 on the transistor chain at band 0's lowest frequency, 7 and
       11 GHz at every corner (rows divider_counts and divider_fmax of our own), and the model's divider drops counts
       above the highest input that worked. The search runs upward in ``rtl/pll_band_search.sv``.
   * - 7
     - The loop bench had no frequency step, and the all-transistor loop takes one to two hours a corner (about 400
       devices at 12 ms a 1 ps step for 300 to 400 ns), so agree_frequency has nothing to compare.
     - major
     - The loop runs the phase-error case and N from 16 to 17. CPU time per simulated nanosecond is measured first.
       Over 30 minutes a corner, CI uses the specification's two runs. ``make loop`` keeps the whole transistor
       loop, and its result is recorded.
     - Bench ``loop`` prints the settling times of both cases, the CPU time of each run, and the comparison with
       the model from the same presets (rows agree_phase, agree_frequency) at every corner.
   * - 8
     - A 0.1% gap between a fitted oscillator and the ring moves fb by 4 ps a cycle, 40 ps over ten cycles, so the
       ten-cycle run cannot give the static phase error against ±30 ps.
     - major
     - Static phase error and spur come from the settling run, whose detector and pump are transistors. The
       ten-cycle run gives the count, the sign of the correction and the power, from the vco bench's vctrl for
       4.0 GHz.
     - Bench ``loop``: each figure names its run in the datasheet, section "The closed loop".
   * - 9
     - Calibrated at N = 16 with the target 2% above band centre, N = 17 asks for 4.25 GHz where the band tops out
       at 4.08 GHz, and vctrl pins at the rail with nothing to recover it.
     - major
     - The fast path is taken only when the predicted lock voltage lies inside the band with an overshoot guard.
       Otherwise, or when a count error persists, the search reruns. The model clamps the VCO table.
     - Bench ``logic``: N ± 1 at the bottom, middle and top of a band, 10 to 11, 19 to 20 and 10 to 20, each
       ending locked at the new target, with the fast path taken exactly where the rule predicts it.
   * - 10
     - The band's Kvco stays put while N moves, so N from 16 to 20 without a new trim drops fc by 20%.
     - major
     - The fast path rescales the pump code by N_new/N_cal.
     - Bench ``logic`` checks the rescaled code on every fast-path change. Bench ``model`` prints relock,
       bw_mhz and pm_deg for every in-band change, with the rescaled code at the new lock voltage, beside the
       cold calibration at each N.
   * - 11
     - σ_duty ≈ 0.2·σ_delay, and a 10 mV offset on a starving device moves its delay by 10 to 15%, so one of ten
       seeds misses 45 to 55% with a chance of 12 to 68%.
     - major
     - Each device whose offset matters is built from four or more repeated instances. The output buffer's first
       stage is AC-coupled and self-biased. σ_duty is aimed at 1% or less.
     - Bench ``outbuf`` (``make sim BENCH=outbuf``) shows the buffer passes 45% and 55% input duty at tt, ss and
       ff. Bench ``duty`` (rows duty_low, duty_high) holds seeds 1 to 10 at 5.0 GHz at every corner: 48.1 to
       53.2%. Over 100 seeds outside CI σ_duty is 1.40% at tt and 1.27% at ss, above the 1% aimed for
       (``duty.md``); the stage sources are repeated, but the bias devices that set their p/n ratio are not.
   * - 12
     - A count comparison resolves 1/W, so showing a 0.1% relock needs about 1000 cycles (4 µs).
     - minor
     - No change to the row, which the model measures from frequency. The locked bit is defined as within one
       count over 256 cycles twice, with its latency stated.
     - The model checks the frequency at every rise of locked, and the logic bench fails a rise with the error
       over 0.4% (model.off_target_locks counts it in bench ``model``).
   * - 13
     - N = 10 at ff parks at 2.88 GHz, 15% above the lowest operating point, and n = 31 asks for M = 15, while an
       error leaves an unlocked clock running.
     - minor
     - The output is gated until lock and on error. The ring parks in its slowest band with the pump off. N outside
       10 to 20 is an error that leaves the divider codes unchanged.
     - The glitch-free gate is in cell ``outbuf`` and bench ``outbuf`` counts runt pulses while oe toggles. Bench
       ``logic`` runs n = 9, 21, 31 and an unreachable target, and its Icarus reset test checks every output after
       reset (rows logic_bench, logic_reset).

The review also worked through the pulse-swallow arithmetic and the modulus-control timing, the trim's
independence of VDD, jitter (an estimate of about 1 ps from its arithmetic, against 4 ps), spur (below −60 dBc), static phase error (14 ps against
±30 ps) and power (about 6 mW against 20 mW), and found that they close at its own numbers. The transistor figures
that replace those numbers are in the datasheet.

Review of the first closed loop
-------------------------------

The landed loop was reviewed by reading its netlists, benches and tests and the waveforms of a sign-off run. The
mismatch cases (R1 to R3) were measured on copies of the netlists with a 10 mV sigma ``delvtrand`` on every device.
The table keeps the failing case, the fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pump current rests on two-instance mirrors near moderate inversion. Over 30 seeds at code 16, σ(Icp) was 29%
       at tt and 23% at ss, so many parts leave 8 to 16 MHz, and a trim that sees only Kvco cannot correct it.
     - major
     - The bias sets the sink's gate voltage through an OTA around a 64-device master, and the pump's replica and
       units are repeated two-fin copies (note "pump: source headroom"). σ(Icp) over seeds 1 to 10 is now 9.1%,
       8.0% and 9.9% at tt, ss and ff (``scripts/pump_seeds.py``, schematic), above the 7% aimed for.
     - Bench ``model`` measures the code currents of seeds 1 to 10 at every corner and prints bw_mhz and pm_deg of
       each seed and N: 9.65 to 14.41 MHz over the corners. Three sigma (27%) would still reach 7.7 or 16.1 MHz,
       so the spread stays listed in ``signoff/pending`` (mismatch).
   * - R2
     - Up/down mismatch of the replica copies gives a zero-net-charge offset of 20 to 23 ps σ, 57 ps in the worst of
       30 seeds (the same case as case 3 of the second plan review below).
     - major
     - The same redesign. σ(Iup/Idn − 1) is 5.0%, 4.1% and 6.0% at tt, ss and ff, and the zero-charge offset has a
       σ of 4.6 to 5.6 ps, worst 11.5 ps (seeds 1 to 10, ``scripts/pump_seeds.py``).
     - Bench ``loop`` prints static_phase_ps and spur_dbc of seeds 1 to 10 at every corner, from refbuf, pfd, bias,
       cp, ugb, lpf and vforce on the seeded netlist at the preset code and vctrl: −11.6 to +11.5 ps and −58.3 dBc
       at worst over the four corners.
   * - R3
     - The ring's V-to-I copy is one device a side in weak inversion. At ss, 15 of 40 seeds fell under 8% overlap.
     - major
     - The V-to-I mirror is degenerated with source resistors and its bias diodes are split, after a split of the
       fixed current with repeated bias devices was tried and not adopted (note "vco: band overlap lost to offsets
       in the ring's bias"). The bias chain later went to eight times its current for the ring's phase noise.
     - Bench ``vco`` prints band edges and overlaps of seeds 1 to 10 at every corner, and row band_overlap holds
       every one of them. In the stepped bench at ss the least seeded overlap is 9.16% (9.36% at ss_wire2).
   * - R4
     - The pump had a zero-current state. At vctrl = 0 the replica loop sets the source current to zero, because the
       replica sink has no drain voltage, and vctrl stayed under 8 mV for 200 ns with up asserted every cycle at tt,
       ss and ff.
     - major
     - A start path in ``cp`` holds pbias at its working level while vctrl is under about 0.1 V, and the sequencer
       holds force_mid from reset until the loop closes (note "pump: no current from vctrl = 0").
     - Bench ``startup`` inside bench ``model`` at every corner (row pump_startup of our own). The model counts any pump
       enable below 2/7 VDD in every cold start (model.pump_below_compliance).
   * - R5
     - With S = 0 in every transistor run, a dead ÷3 path or mc stuck low kept locked = 1 at every corner.
     - major
     - The model's divider takes the counts of every N from 10 to 20 measured on the transistor chain at the
       corner, and the loop bench counts N = 16 and 17 on transistors.
     - Rows divider_counts and lock_on_target of our own, row divide_ratio_17 of the short deck ``divide_ratio``
       (the fault ``scounter_mc_stuck_low`` must fail it), and loop.divider_counts_ok inside loop.locked.
   * - R6
     - The ten-cycle run never bounded the oscillator, and the sweep loaded osc more lightly than the loop.
     - major
     - The ten-cycle run requires its frequency within 0.5% of 4.0 GHz and every offset within 100 ps. The
       oscillator sweep is loaded with the real prescaler, output buffer and clock-tree stub.
     - loop.ten_bounds_ok inside loop.locked, with osc_ghz_ten and ten_offset_ps printed (3.99746 GHz and
       73 ps at ss, the worst). Bench ``vco`` with the real load.
   * - R7
     - The loop bench's glue (settling analysis and lock gating) had no tests.
     - major
     - The analysis takes edge lists, and the gate is a function of its own.
     - Unit tests in ``tests/test_loop_bench.py`` on written records.
   * - R8
     - Figures could not be traced to a run, and the divider's tt and ss rows came from an earlier bench.
     - minor
     - Every figure names its run. The sign-off figures are committed with their generator and commit.
     - ``doc/signoff_figures.md``. Divider bench rerun at tt and ss (``doc/divider.md``).
   * - R9
     - ``make loop CORNER=ss`` printed the filter's slow tail as its static phase error.
     - major
     - The whole-loop run fits the per-cycle offset to a + b·exp(−t/τ) and reports a.
     - ``make loop`` at tt, ss and ff, recorded in the datasheet: locked at every corner, fitted static phase
       +0.05, +4.29 and −0.03 ps on today's cells (+0.76, +4.11 and +0.13 ps before the pump's redesign).

Lesser points of the same review: the failed-measure pattern now matches ngspice 45's own line (a unit test uses
it); the requirements ask for numpy 2 or later; the pfd bench loads its outputs with a real pump at code 31; the
enable inverter in ``cp`` was enlarged from one fin to 8 and 6 fins (edges of 10 ps instead of about 50 ps).

Review of the calibrated loop
-----------------------------

The design at commit 50f4860 was reviewed as a whole: a clean-clone sign-off run, the netlists of the redesigned
pump and ring bias, the noise budget against transient noise injection, the logic and model in cases their own
benches did not hold, and the ring's drift on the landed cells. R12 and R13 asked for continuous lock through
temperature and supply changes, which the continuous-lock work below built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Proving the design cost more than CI has: the clean-clone ``.ci/run`` took 112.6 minutes on 8 cores and
       673 CPU-minutes, against 200 CPU-minutes that end inside 120 minutes on 2 cores.
     - blocking
     - Nominal runs on merged parallel copies (827 devices as 490), the ring measured in stepped transients at a
       step for its frequency, the settling run under a step guard, the divider's N stepped in one run with its
       first run kept, every fault aimed at a short bench (the flow's stops after synthesis at a clock check),
       machine-wide core slots. Every row, corner, seed and fault is kept.
     - CPU of the clean-clone run and of each bench in the datasheet, section CPU time, over three attempts: 673
       CPU minutes at 50f4860, 488 at 6613da6 and 128 at e656563 (18.9 minutes on 8 cores), within the 200. Most
       of the last drop is the machine: benches whose code did not change took 0.24 to 0.31 of their CPU time at
       6613da6, so on a machine as slow as that one the run would take roughly 330 to 420 CPU minutes.
   * - R11
     - After a write that starts a calibration or parks the tile, status.locked read 1 for one reference cycle
       with cp_en low and band 0.
     - major
     - A start write clears locked on the edge that takes it, and the next lock needs two fresh windows (note
       "Logic: locked read 1 after a write that opened the loop").
     - Bench ``logic`` case start_writes reads status at every edge after cold, park, in-band and repeated writes at
       tt, ss and ff, and every run checks that locked is never set with cp_en low. The bring-up reads status at the
       first edge after each write.
   * - R12
     - Running out of range is seen late, and not at all inside the rails: the ring drifted −15% or +20% at N = 16
       keeps locked and oe high for 1.3 to 1.4 µs up to 2.7% off target.
     - major
     - A window monitor on vctrl (cell ``vwin``) read by the logic every reference cycle. At band 0 or 15 with
       vctrl past a threshold, oe and locked fall on one edge 1.5 cycles after the comparator, and lost_lock and
       range_lost are set.
     - Bench ``logic`` case out_of_range at tt, ss and ff, and the model's drift cases of this row in bench
       ``model`` (their error counts in row oe_error).
   * - R13
     - The ring's temperature and supply drift (8.3 to 8.8% from −40 to 125 °C, a supply gain of 2.3 to 3.9 GHz/V)
       are unmeasured, and the bring-up's supply steps are an assumed ±2%.
     - major
     - Drift measured per band at both window thresholds at every corner (``scripts/drift.py``), band tracking
       while locked, stored calibration for every N, the supply sensitivity in the datasheet, and the bring-up's
       supply steps from the measured gain.
     - Rows drift_lock, oe_error and retune_stored of our own in bench ``model`` at every corner, bench ``logic``
       cases tracking, stored and guided_limit, ``make bringup``.
   * - R14
     - The jitter budget referred the ring's vp-side bias devices to vctrl by a ratio of summed powers, 2.43 times
       too high in power, and took the pump's gated noise as white to 10 GHz. Its scope was unstated.
     - minor
     - Each bias element is referred through its own gains, and the pump's gated noise is folded from its
       simulated spectrum (notes "Noise budget: the ring's bias chain referred to vctrl by summed powers" and
       "Noise budget: the pump's gated noise taken as white"). The figure is given to 0.1 ps as device noise on an
       ideal supply.
     - Bench ``model`` prints jitter_ps at every corner, rows jitter and jitter_3ps. ``make noise``: 2.2, 2.9 and
       1.7 ps at tt, ss and ff (2.4, 3.2 and 1.9 before).
   * - R15
     - ``make loop`` had last run before the pump's redesign and the ring's bias change, and the README mixed a
       failing sign-off run with a run outside sign-off.
     - minor
     - ``make loop`` rerun at tt, ss and ff; the README and datasheet taken from one clean-clone sign-off run.
     - Datasheet, sections The whole loop on transistors and Specification table. The README and datasheet
       figures come from the clean-clone sign-off run at e656563, which ended SIGNOFF PASS (``.ci/run`` exit 0);
       every value it judged is the same as in the clean-clone run at 6613da6.

Lesser points of the same review: one helper (``scripts/netlists.py``) now writes every seeded netlist; the sweep,
the seeded runs and the duty bench take one ladder of operating-point starts, on which a failed operating point
moves on as a singular matrix does; the duty bench steps as many bands as a seed needs. The one-run benches that
signoff runs are plain ngspice decks with their measurements in the control section (``divide_ratio``,
``buffer_duty``); pfd, outbuf, pump, divider and startup stay Python benches outside signoff. The pending items that
needed only a rerun were run again outside CI: the 100-seed duty runs at tt, ss and ff (all 100 seeds inside 45 to
55% at each corner, ``doc/duty.md``), and the ring's crossing ss_cold (``doc/crossings.md``, section ss_cold on the present ring).

Review of the continuous-lock plan
----------------------------------

The plan for continuous lock (window comparators on vctrl, band tracking, a calibration stored for every N, a preset
DAC and the measured drift) was reviewed by reading it against the landed cells' measurements and the existing
logic, before its cells and RTL were written. Each case was then checked in the logic bench, the model or the
cell's own testbench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Tracking on four samples while locked can step straight back. After a band step or a start the loop
       recovers its phase, and vctrl swings past a threshold with no drift at all.
     - major
     - The comparators act only in the closed loop after the lock detector's first window since the last start,
       step or restart, and a step needs sixteen samples in a row.
     - Bench ``logic`` cases tracking_up and tracking_down (exactly one band move), row drift_lock.
   * - C2
     - The fast path and the band step took their positions from gain_lo and gain_hi of the last cold
       calibration, which are stale after a stored retune or a band step.
     - major
     - The active counts (times N) follow every cold calibration, stored retune and band step, and an entry is
       rewritten when a step is confirmed.
     - Bench ``logic`` case stored, model stored retunes (row retune_stored).
   * - C3
     - Locked was to be held through a band step's preset with the pump off, against the rule of R11 that locked
       is never read with cp_en low.
     - major
     - Locked falls with oe before the band moves and comes back one window after oe. The model's lock-loss count
       takes locked falling with status.tracking set as part of the step.
     - Every logic bench run checks locked against cp_en at each edge, and the tracking cases check the step's
       timing.
   * - C4
     - The drift measurement as planned (every band at three temperatures and three supplies at each corner)
       would have cost more than the CPU left in the budget of R10.
     - major
     - One stepped run a point, windows of the other points sized from the corner's own point, and the first band
       settled for two cycles. About 170 to 240 CPU s a corner.
     - Datasheet, section CPU time. The whole run is still over the budget with the other continuous-lock parts
       (pending item ci_cpu).
   * - C5
     - A drift ratio per band, whatever vctrl, misses how the ring's temperature gain changes across the window.
       At tt band 8 moves +10.7% from −40 to 125 °C at 0.275 VDD and +6.3% at 0.725 VDD.
     - major
     - Ratios measured at both thresholds and interpolated in vctrl / VDD in the model.
     - Drift document, row drift_lock.
   * - C6
     - The preset DAC drives vctrl, but the filter's C1 sits behind R1 and settles only through it. At ss C1 is
       still 11.6 mV from the preset level when the pump returns.
     - minor
     - The first lock window judges the result, and the model carries the DAC's resistance and the filter, so the
       retune time includes the tail.
     - Row retune_stored.
   * - C7
     - The planned thresholds (11/16 and 5/16 of VDD) were set before the pump's compliance was measured.
     - major
     - Thresholds at 0.725 and 0.275 VDD, inside the range in which the pump's code-17 currents stay within 10%
       of their value at VDD/2. The lower threshold is the tight one, 47.7, 24.5 and 63.9 mV inside at tt, ss and
       ff, and the comparator offset is held to 17 mV.
     - Bench ``vwin`` and the seeded offsets printed by bench ``model``.
   * - C8
     - A cold calibration keeps a band for a lock position up to 1.35 tap units, and the planned high threshold lay
       at 1.4375, 12 mV away at 0.7 V. A lock placed there would step the band right after calibrating.
     - major
     - The same threshold move as C7 puts the window at −0.625 to 1.625 tap units, 38.5 mV outside the guard.
     - Bench ``logic`` cold starts (no band step after any of them), row drift_lock.
   * - C9
     - vwin_hi and vwin_lo went from cells clocked on the falling edge straight into the sequencer's next-state
       logic and on to many flops, a half-cycle path through the comparators' decision time that the logic's
       timing checks do not see.
     - minor
     - The comparators hold their decision to the next falling edge, so one flop on the rising edge takes each of
       them. oe and locked then fall on the same edge, 1.5 cycles after the comparator, inside the two cycles of
       R12.
     - Bench ``logic`` case out_of_range (locked_falls, oe_falls, same_edge).

The model cases of the built design found one more: an upward in-band N change kept oe high while the loop
overshot the new target by up to 2.23% (ff), so oe now falls on an upward change until the first good lock window
(note "Logic: oe high through the overshoot of an upward N change").

Second review of the plan
-------------------------

Four cases were found by reading the plan and the specification. Each was checked with the shortest run that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With mc falling one prescaler cycle late, N = 17 divides by 18, yet every row passed: the ten cycles run at
       S = 0, the step to 17 uses a behavioural divider, and the model's divider was an ideal counter.
     - major
     - The model divides by the counts measured on the transistor chain for every N at the corner, so a wrong
       count moves relock. The loop bench counts N = 17 on transistors and folds it, with the ten-cycle count and
       sign, into loop.locked.
     - Same as R5.
   * - 2
     - A 64-cycle loss-of-lock window cannot see an error below 1/64, so a loop slipping 1% low keeps locked = 1.
     - major
     - The 256-cycle comparison keeps running after lock. A window two or more counts off clears locked, sets
       lost_lock and reruns the search.
     - Bench ``logic``, drift cases of ±1% (and −0.3%, which must not trip). The fault
       ``lock_loss_upper_bound_only`` must fail row logic_bench.
   * - 3
     - Static phase error is judged without device mismatch.
     - major
     - The pump redesign of R2. For each seed the detector offset that gives zero net filter charge per cycle is
       found with the detector, pump, bias and UGB all seeded.
     - Same as R2. Each seed's value is printed as loop.static_phase_ps and judged by row static_phase.
   * - 4
     - New divider codes launched on the rising reference edge can meet the counter's reload and capture 0000 or
       1111, or pair the old M with the new S.
     - major
     - M and S are one register, launched on the falling reference edge, half a period from the reload.
     - The model checks that m and s move only on a falling edge. Bench ``model`` runs the transistor divider at
       4.0 GHz with the codes changing 15 to 16 and 16 to 15 at that time (row divider_code_change of our own).

Review of continuous lock
-------------------------

The design at commit 3d96908 was reviewed as a whole: a clean-clone sign-off run (SIGNOFF PASS, 222 CPU-minutes),
the netlists of ``vwin`` and ``vpreset`` simulated alone on the loop's filter, the ring's drift measured again, the
logic and firmware driven through cases that their own benches do not hold, and the settling run's waveforms at ss.
R24 is answered in the logic. The others name the work that must answer them, which is not built yet, and each is
listed in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A 5% supply step in 10 ns puts the output 1.8 to 4.3% off target for 3 to 9 reference cycles with oe and
       locked high. The ring's supply gain at the lock is 2.3 to 2.5 GHz/V, 6.2 to 6.8 ps per mV of 10 MHz ripple.
     - major
     - Not built yet. A regulator for the ring's supply (cell ``vreg``) with the bands re-centred on it, and the
       model's supply steps in 10 ns beside the 1 µs ramps.
     - Rows of our own supply_gain, supply_ripple_10mhz and oe_error over 10 ns steps at every corner (pending
       items vreg and supply_rows).
   * - R17
     - oe stays high about 35 reference cycles after vwin asserts, and beyond a threshold the ring has 1.5 to 1.9%
       of frequency left: a drift of −40% over 2 µs at ss, N = 20, gave 7 cycles with oe high at −1.05 to −1.60%.
     - major
     - Not built yet. oe falls as soon as the loop can no longer hold its target, apart from the 16-sample rule for
       stepping, and the scan and prediction run with oe low.
     - Model fast-drift cases at every corner counted in oe_error (pending item oe_fast_drift).
   * - R18
     - A band or trim test write on a locked loop moved the output 12% with oe and locked high for 24 cycles, and a
       band write during a search broke the search.
     - major
     - Not built yet. The test registers act only with the pump off, or a write is taken as a start.
     - A logic-bench case writing each test register in every state, reading status and oe every cycle (pending item
       test_writes).
   * - R19
     - vwin_hi and vwin_lo have no input delay, preset and preset_code are not among the constrained outputs, the
       Gray bus has no skew bound and fb is timed at 1.4 ns, so the printed slacks do not cover these paths.
     - major
     - Not built yet. Every port constrained, a datapath-only maximum delay on the Gray bus, fb timed at the fastest
       fb the bands give.
     - Flow bench figure unconstrained_endpoints, a row of our own at 0, and its planted fault (pending item
       unconstrained_endpoints).
   * - R20
     - When the pump returns after a band step's preset, the phase built up while it was off kicks the output by
       −13.3% (ss, N = 19), −15.3% with a supply ramp during the preset and +12.1% (tt). oe is low 1420 ns a step.
     - major
     - Not built yet. The divider and detector realign to the reference when the pump returns, C1 is preset with
       vctrl, and the step is shortened.
     - Rows of our own track_gap (at most 500 ns) and track_excursion (at most 2%) over every band step of bench
       model (pending item band_step_rows).
   * - R21
     - The drift model has no temperature-by-supply term. Band 8 at vctrl 0.35 V moves 6.99% from 0.665 to 0.735 V
       at ss and −40 °C and 3.24% at 125 °C, against the model's 3.51% at every temperature, and drift_lock steps
       the supply only at the corner's temperature.
     - major
     - Not built yet. The supply ratios measured at the far temperatures too and interpolated in temperature and
       supply together, and drift_lock's supply steps run at the far end of the temperature ramp as well.
     - Rows drift_lock and oe_error over the added cases (pending item drift_cross_term).
   * - R22
     - vwin's kick makes the reference spur at ff (−65.7 dBc with the window cells on vctrl, −88.4 without), the
       seeded static-phase and spur decks leave both window cells out, the model has neither vwin's load nor its
       kick, and vpreset's off state leaks 16 to 47 nA out of vctrl at ff and ss, 125 °C.
     - minor
     - Not built yet. Both cells in the seeded decks, static phase and spur near both thresholds, more input
       capacitance or a buffered sense point on vwin with its kick read as a current into the filter and carried
       in the model, and vpreset's halves parked on the dump node while preset is low.
     - Loop bench seeded rows; vpreset bench at fast and hot, at most 2 nA at both thresholds (pending item
       window_cells).
   * - R23
     - The firmware expects the fast path where the logic takes another, and parks a healthy tile after a retune
       during a band step; calibrated rises before the first window has checked a stored entry; a ctrl write
       without start loads N; a same-N rewrite during a step takes the stale entry.
     - minor
     - Not built yet. The firmware waits for tracking to clear and trusts the path that status reports, calibrated
       rises after a good window, N loads only with start, and an entry is rewritten when its step starts.
     - Bring-up cases for a retune during a band step and after an unwatched one (pending item firmware_status).
   * - R24
     - The stored calibration held 11 entries of 41 bits, 451 of the logic's 997 flip-flops, where the trim can be
       derived from the counts and F = count × N from the entry's own N.
     - minor
     - An entry keeps the band and the two 11-bit counts. F is formed where the entry is read by the multiplier
       pair that the gain measurement uses, and the trim is divided out of the counts during the preset, so a
       stored retune takes no longer. The predictor's paths were narrowed from 28 to 22 bits (logic document,
       section Stored calibration).
     - Bench ``logic`` (every check unchanged), row retune_stored, and the flow bench's cells and slack in the
       clean-clone run recorded in the datasheet, section CPU time.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ff devices, 0.735 V, 125 °C: calibration at N = 10 ended in err_range on seeds 2, 3, 6 and 9.
     - major
     - 80n bias diodes copying half the chain's current lower every band.
     - Rows band_low_hot, calibration_n10_hot.
   * - L2
     - The power row at 4.0 GHz read as the tile's, but came from the loop bench's preset band; N = 16 calibrates one band lower.
     - minor
     - The row names its band and the lower band's power.
     - Documents only.
