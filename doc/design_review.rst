Design review
=============

The plan was reviewed by reading, before any circuit was drawn, against the specification and the budgets. Each
finding below has a failing case that was worked through in arithmetic or with an event-driven loop model, never with a
circuit simulation. The plan was fixed for every finding, and no limit of the specification was eased. The last
column names the bench or run that covers the finding. Where that bench belongs to work not built yet (the logic,
the real-number model, the duty and mismatch run, the corner crossings), the row says so, and the item stands in
``signoff/pending`` until it is built.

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
     - Bench ``vco`` at tt, ss, ff and ss_wire2 (rows band_low, band_high and their stretch rows). The crossings
       (slow and cold, fast and hot at low supply) are not run yet.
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
     - Bench ``pump`` (``make sim BENCH=pump``) measures the current per code at each corner. The bandwidth by N
       and corner comes with the model bench, which is not built yet.
   * - 4
     - The first filter gave 55.1° at tt but 50.0° at ss at 13.5 MHz and 45.7° at 16 MHz, because the trim holds
       fc but not the RC products (×1.44 at ss).
     - major
     - R1 = 4 kΩ, C1 = 20 pF, C2 = 0.5 pF, giving 57.8° or more over 8 to 16 MHz at all three RC corners.
     - Cell ``lpf`` carries these values. Rows phase_margin and relock come with the model bench, not built yet.
   * - 5
     - The gain is a secant between fixed taps while the loop locks anywhere in the range. With I ∝ (V − Vt)^α the
       local slope is 0.25 to 1.75 of the secant, so fc lands anywhere from 2.8 to 19.8 MHz, and a model built on
       the secant would pass by construction.
     - major
     - Resistor-degenerated V-to-I, linear within ±15%. Bandwidth and margin use the local slope at the lock
       voltage. The gain is counted over 1024 cycles a tap.
     - Bench ``vco`` prints the local gain every 25 mV of every band. Bench ``loop`` sets its trim and its spur
       estimate from the local slope at the lock voltage. The model rows with lock points near both ends come
       with the model bench, not built yet.
   * - 6
     - Search overshoot puts 3.1 GHz on counters specified to 2.5 GHz, and a binary search visits the top band
       (8.3 GHz at ff). A counter that drops edges walks the search to the top band.
     - major
     - The search runs from the slowest band upward. The whole divider chain works to 7 GHz at its input at every
       corner. The model's divider drops counts above its measured limit.
     - Bench ``divider`` (``make sim BENCH=divider``) checks every N from 10 to 20 at 7 GHz and finds the highest
       working input at tt, ss and ff. The search and the model's divider come with the logic and the model.
   * - 7
     - The loop bench had no frequency step, and the all-transistor loop takes one to two hours a corner (about 400
       devices at 12 ms a 1 ps step for 300 to 400 ns), so agree_frequency has nothing to compare.
     - major
     - The loop runs the phase-error case and N from 16 to 17. CPU time per simulated nanosecond is measured first.
       Over 30 minutes a corner, CI uses the specification's two runs. ``make loop`` keeps the whole transistor
       loop, and its result is recorded.
     - Bench ``loop`` prints the settling times of both cases and the CPU time of each run at every corner. The
       comparison with the model (agree_phase, agree_frequency) comes with the model, not built yet.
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
     - The logic bench (N ± 1 at the bottom, middle and top of a band, 10 to 11, 19 to 20, a forced out-of-band
       fast path) comes with the logic, not built yet. Bench ``loop`` presets a band that holds both 4.0 and
       4.25 GHz.
   * - 10
     - The band's Kvco stays put while N moves, so N from 16 to 20 without a new trim drops fc by 20%.
     - major
     - The fast path rescales the pump code by N_new/N_cal.
     - Model row bw_mhz for in-band N changes, with the model, not built yet.
   * - 11
     - σ_duty ≈ 0.2·σ_delay, and a 10 mV offset on a starving device moves its delay by 10 to 15%, so one of ten
       seeds misses 45 to 55% with a chance of 12 to 68%.
     - major
     - Each device whose offset matters is built from four or more repeated instances. The output buffer's first
       stage is AC-coupled and self-biased. σ_duty is aimed at 1% or less.
     - Bench ``outbuf`` (``make sim BENCH=outbuf``) shows the buffer passes 45% and 55% input duty at tt, ss and
       ff. The fixed-seed duty bench (rows duty_low, duty_high) and the 100-seed target are not built yet.
   * - 12
     - A count comparison resolves 1/W, so showing a 0.1% relock needs about 1000 cycles (4 µs).
     - minor
     - No change to the row, which the model measures from frequency. The locked bit is defined as within one
       count over 256 cycles twice, with its latency stated.
     - Model cases that check locked never rises while the error exceeds 0.4%, with the logic and model, not built
       yet.
   * - 13
     - N = 10 at ff parks at 2.88 GHz, 15% above the lowest operating point, and n = 31 asks for M = 15, while an
       error leaves an unlocked clock running.
     - minor
     - The output is gated until lock and on error. The ring parks in its slowest band with the pump off. N outside
       10 to 20 is an error that leaves the divider codes unchanged.
     - The glitch-free gate is in cell ``outbuf`` and bench ``outbuf`` counts runt pulses while oe toggles. The
       logic bench (n = 9, 21, 31, an unreachable target) and the Icarus reset test come with the logic.

The review also worked through the pulse-swallow arithmetic and the modulus-control timing, the trim's
independence of VDD, jitter (an estimate of about 1 ps from its arithmetic, against 4 ps), spur (below −60 dBc), static phase error (14 ps against
±30 ps) and power (about 6 mW against 20 mW), and found that they close at its own numbers. The transistor figures
that replace those numbers are in the datasheet.
