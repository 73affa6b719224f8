awake-tile datasheet
====================

awake-tile is an integer-N charge-pump PLL for one compute tile. It multiplies a 250 MHz reference by N = 2M + S
(10 to 20) through a pulse-swallow divider on transistors, so the tile clock runs from 2.5 to 5.0 GHz in 250 MHz
steps. The oscillator is a three-stage current-starved ring with a 16-band switched-capacitor bank, the pump steers
a binary-weighted current (code 1 to 31 of a 6 µA unit) between the filter and a dump node held by a unity-gain
buffer, and the filter is a second-order passive network (4 kΩ, 20 pF, 0.5 pF). The logic, clocked by the
reference, searches the band from the slowest up, counts the chosen band's gain at two forced control voltages,
sets the pump code from it, and watches lock.

The analog figures below come from the transistor schematics in ngspice on the ASAP7 models, with ideal resistors
and capacitors spread by the corner and estimated wire loads. Nothing is extracted, because nothing is drawn. The
loop dynamics (relock, bandwidth, phase margin) come from the real-number model around the logic RTL, on block
parameters simulated at the same corner. Each figure names its bench and run, and says whether it comes from the
schematic or the model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - R and C spread
     - Wire load of a local net (fF)
   * - tt
     - tt
     - 0.700
     - 25
     - 1.0
     - 0.15
   * - ss
     - ss
     - 0.665
     - 125
     - 1.2
     - 0.15
   * - ff
     - ff
     - 0.735
     - −40
     - 0.8
     - 0.15
   * - ss_wire2 (stretch)
     - ss
     - 0.665
     - 125
     - 1.2
     - 0.30

Specification table
-------------------

Figures from the sign-off run ``signoff run signoff/pll.toml`` in CI on a clean clone at commit c75f1c5, except the
oscillator's rows at ss. That run ended SIGNOFF FAIL, because bench ``vco`` at ss ran out of its 90 minutes while
sweeping, so signoff judged no oscillator row at any corner (note "vco: singular matrix at a thermal node at ss with
doubled wire loads"). The tt and ff oscillator figures below are those the bench printed in that run before it was
stopped, and the ss ones come from the same bench at ss on the commit after it, which sweeps each band from the
start that served the band before (``python3 scripts/run_local.py vco ss``, outside sign-off). Every value that the
run judged is in ``signoff_figures.md``, generated from the run's values. Where a row prints several values (one per
band pair, per N, per N change or per mismatch seed), the table gives the worst, and where the fixed mismatch seeds
1 to 10 are judged too, the nominal part's figure comes first and the seeds' worst second. Rows that are not met, and
the project's own open items, are listed with their reasons in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, run and source
   * - band_low (GHz)
     - at most 2.5
     - 1.487; 1.582
     - 1.089; 1.142
     - 2.191; 2.356
     - vco, schematic, nominal; seeds
   * - band_high (GHz)
     - at least 5.0
     - 9.051; 8.332
     - 7.906; 7.312
     - 10.423; 9.516
     - vco, schematic, nominal; seeds
   * - band_overlap, worst pair (%)
     - at least 8
     - 14.48; 12.58
     - 10.20; 9.13
     - 17.54; 15.14
     - vco, schematic, nominal; seeds
   * - relock, worst in-band N change (ns)
     - at most 500
     - 264
     - 340
     - 172
     - model, on blocks simulated at the corner
   * - bandwidth_low, bandwidth_high (MHz)
     - 8 to 16
     - 10.01 to 14.19
     - 9.71 to 13.77
     - 9.93 to 14.68
     - model, each N from 10 to 20, each fast-path change, and each N with each seed's pump
   * - phase_margin, worst (°)
     - at least 50
     - 61.90
     - 60.66
     - 60.88
     - model, same cases
   * - jitter, 1 to 125 MHz at 5.0 GHz (ps rms)
     - at most 4
     - 2.37
     - 3.16
     - 1.89
     - model estimate from .noise and the ring's impulse sensitivity (section Jitter)
   * - lock_tt and lock
     - locked = 1
     - 1
     - 1
     - 1
     - loop, settling run, ten-cycle run and divider check, schematic
   * - spur (dBc)
     - at most −32
     - −74.51; −62.32
     - −67.45; −58.18
     - −87.64; −70.02
     - loop, settling run; zero-charge run of each seed; schematic
   * - static_phase (ps)
     - −30 to 30
     - −1.59; +11.99
     - +2.08; −10.32
     - −1.87; +11.84
     - loop, settling run; zero-charge offset of each seed; schematic
   * - power (mW)
     - at most 20, tt
     - 1.467
     - (1.160)
     - (1.987)
     - loop, ten-cycle run, schematic
   * - agree_phase (%)
     - at most 20
     - 6.07
     - 9.69
     - 3.71
     - loop, model against the settling run
   * - agree_frequency (%)
     - at most 20
     - 0.01
     - 1.67
     - 0.01
     - loop, model against the settling run
   * - duty_low, duty_high (%)
     - 45 to 55
     - 47.41 to 52.40
     - 47.43 to 51.96
     - 47.33 to 52.64
     - duty, schematic, seeds 1 to 10 at 5.0 GHz
   * - logic_bench, failed checks
     - 0
     - 0 of 839
     -
     -
     - logic, model around the RTL on the tt, ss and ff block parameters
   * - logic_reset, unknown output bits
     - 0
     - 0
     -
     -
     - logic, Icarus
   * - logic_setup, logic_hold (ns)
     - at least 0
     - +0.401, +0.018
     -
     -
     - flow, routed logic with extracted parasitics at the slow and fast libraries, 5% derate
   * - logic_route, violations
     - 0
     - 0
     -
     -
     - flow, detailed router

Power is judged at tt only; the ss and ff values are given for reference. It rose from 0.862 mW to 1.467 mW at tt
when the ring's bias chain went to eight times its current (note "vco: phase noise set by the bias chain"). The
stretch row jitter_3ps is met at tt and ff and missed at ss (3.16 ps).

The configuration also holds five rows of our own from the design reviews, each at every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, ss, ff, ss_wire2
     - Bench and source
   * - divider_counts: fb periods off N, every N from 10 to 20 at band 0's lowest frequency, 7 and 11 GHz
     - 0
     - 0, 0, 0, 0
     - model (block runs), schematic
   * - divider_fmax: the chain's speed limit (GHz)
     - at least 7
     - 11, 11, 11, 11 (the highest tested)
     - model (block runs), schematic
   * - divider_code_change: periods off N_old or N_new with the codes changing at the logic's launch time
     - 0
     - 0, 0, 0, 0
     - model (block runs), schematic
   * - pump_startup: vctrl from 0 V past 2/7 VDD within 200 ns, cp_en high
     - 1
     - 1 (2.73 ns), 1 (3.53 ns), 1 (2.11 ns), 1 (3.56 ns)
     - model (start-up run), schematic
   * - lock_on_target: cold starts locked more than 0.4% off N × 250 MHz
     - 0
     - 0, 0, 0, 0
     - model

Calibration and the loop dynamics
---------------------------------

Bench ``model`` measures every block at the corner (``doc/blocks.md``) and runs the real-number model around the
logic RTL on those parameters (``doc/model.md``). A cold start at each N from 10 to 20 runs from reset with vctrl at
0 V: the sequencer holds vctrl at mid-supply, searches from band 0 upward, counts the chosen band at 0.4 and 0.6 of
VDD, sets the pump code from the difference of the two counts, and closes the loop. Every N change whose predicted
lock voltage lies inside the band then takes the fast path (divider reload and the code rescaled by N_new/N_cal),
and its relock is the time from the register write to the last reference cycle more than 0.1% off the new target.
Bandwidth and phase margin come from the open loop with Kvco as the local slope of the corner's table at the lock
voltage, at the band and code that the logic chose, after each cold start and after each fast-path change.

.. list-table::
   :header-rows: 1

   * - Figure (model, sign-off run)
     - tt
     - ss
     - ff
     - ss_wire2
   * - band chosen, N = 10 to 20
     - 4 to 10
     - 6 to 12
     - 0 to 7
     - 6 to 12
   * - pump code after the gain trim
     - 14 to 16
     - 15 to 18
     - 14 to 15
     - 16 to 18
   * - cold start, write to locked (µs)
     - 23.7 to 31.1
     - 26.9 to 32.2
     - 19.5 to 28.0
     - 26.9 to 33.2
   * - in-band N changes (fast path)
     - 20
     - 15
     - 23
     - 16
   * - relock (ns)
     - 184 to 252
     - 228 to 316
     - 144 to 168
     - 220 to 312
   * - bandwidth (MHz)
     - 10.89 to 12.07
     - 10.61 to 12.17
     - 11.16 to 12.46
     - 10.68 to 12.10
   * - phase margin (°)
     - 63.5 to 64.2
     - 62.6 to 64.3
     - 61.4
     - 62.6 to 64.2
   * - bandwidth with each seed's pump (MHz)
     - 9.87 to 13.82
     - 9.65 to 13.77
     - 10.17 to 14.41
     - 9.82 to 13.71
   * - phase margin with each seed's pump (°)
     - 62.2 to 64.6
     - 60.7 to 65.2
     - 61.0 to 61.4
     - 60.7 to 65.0

The cold start is longer than the plan's 30 µs budget at some N, because the search spends 264 reference cycles on
each band below the chosen one. The logic bench (``doc/logic.md``) closes the same loops at tt, ss and ff on the
committed block parameters, with N changes at the ends of bands, out-of-range and unreachable targets, a reset in
mid-calibration and loss of lock at ±1%: 0 of 821 checks failed.

The seeded rows keep each N's band, trim code and lock voltage from the nominal cold start and replace the pump's
code currents by those of the seed, measured on transistors at VDD/2 (``scripts/pump_seeds.py``). The trim sees
only the oscillator's gain, so a seed's pump current moves its bandwidth in proportion. Over seeds 1 to 10 the
code-16 current has a sigma of 9.1%, 8.0% and 10.0% at tt, ss and ff, and every seed's bandwidth stays inside
8 to 16 MHz. Three sigma would reach about 7.7 and 16.1 MHz, so the spread stays on the pending list (mismatch).

Oscillator bands
----------------

Bench ``vco`` sweeps every band from 2/7 to 5/7 of VDD (the pump's compliance range) every 25 mV on the transistor
schematic, with the ring loaded by the real prescaler, output buffer and clock-tree stub as in the loop. The band
code c switches in the 15 − c thermometer elements, so band 0 is the slowest. Overlap is (top of the lower band −
bottom of the upper band) / bottom of the upper band.

.. list-table::
   :header-rows: 1

   * - Figure (vco)
     - tt
     - ss
     - ff
     - ss_wire2
   * - band 0 at the lowest vctrl (GHz)
     - 1.487
     - 1.089
     - 2.191
     - 1.089
   * - band 15 at the highest vctrl (GHz)
     - 9.051
     - 7.906
     - 10.423
     - 7.605
   * - adjacent overlap, 15 pairs (%)
     - 14.48 to 17.12
     - 10.20 to 12.49
     - 17.54 to 21.53
     - 10.40 to 12.85
   * - band 0 at the lowest vctrl, seeds 1 to 10 (GHz)
     - 1.377 to 1.582
     - 1.023 to 1.142
     - 1.995 to 2.356
     - 1.022 to 1.141
   * - band 15 at the highest vctrl, seeds 1 to 10 (GHz)
     - 8.332 to 9.380
     - 7.312 to 8.049
     - 9.516 to 10.934
     - 7.049 to 7.752
   * - adjacent overlap, seeds 1 to 10 (%)
     - 12.58 to 20.09
     - 9.13 to 14.85
     - 15.14 to 25.06
     - 9.30 to 15.15

The tt and ff columns are what bench ``vco`` printed in the clean-clone sign-off run at commit c75f1c5, which
stopped at ss on the bench's time limit before signoff could judge them. The ss and ss_wire2 columns come from the
same bench on the next commit (``python3 scripts/run_local.py vco ss`` and ``vco ss_wire2``, outside sign-off).
Each seed's band edges come from one stepped transient of the seeded ring with its real load, which visits both ends
of every band (``scripts/vco_seeds.py``). Every seed covers 2.5 to 5.0 GHz at every corner, and no seeded pair of
adjacent bands overlaps by less than 8%. The V-to-I mirror is degenerated by source resistors, which carry no
offset, and the bias diodes are split into repeated devices, so that the offsets no longer move the tuning span
(note "vco: band overlap lost to offsets in the ring's bias", whose three recorded attempts led there). The whole
bias chain then went to eight times its current at the same current densities, for the phase noise, which left the
band edges within 0.1 point of overlap of the same seeds.

The earlier sweep, with two inverters standing in for the load, gave the same band edges to within 0.1%. The tuning
curves at tt are in ``vco_tuning_tt.png``, drawn by ``scripts/plot_vco.py`` from an earlier run of the bench's
``vco_table.csv`` with the lighter load.

The closed loop
---------------

Bench ``loop`` presets the band, the lock voltage and the pump code from the corner's own oscillator, then runs the
settling run (detector, pump, buffer, bias, filter and forcing switches on transistors, with the oscillator and
divider fitted to that corner's oscillator sweep), the ten-cycle run (every cell on transistors, with the clock-tree
stub), and a count of the transistor divider at N = 16 and 17 from 4.0, 4.25 and 5.0 GHz. locked is 1 only when the
settling run holds lock before and after N steps from 16 to 17, the ten cycles count 16 with corrections of the right
sign, the ten-cycle oscillator is within 0.5% of 4.0 GHz with every offset within 100 ps, and the divider counts
right. The model then runs the settling run's two cases from the same presets, with the pump, detector and divider
measured in the same bench.

.. list-table::
   :header-rows: 1

   * - Figure (loop, sign-off run)
     - Run
     - tt
     - ss
     - ff
     - ss_wire2
   * - preset band, pump code
     - presets
     - 8, 16
     - 10, 17
     - 5, 15
     - 10, 17
   * - locked
     - all
     - 1
     - 1
     - 1
     - 1
   * - static_phase_ps
     - settling
     - −1.27
     - +1.84
     - −2.11
     - +3.28
   * - static_phase_ps, seeds 1 to 10
     - zero-charge runs
     - −10.04 to +4.49
     - −10.43 to +6.61
     - −5.12 to +11.53
     - −11.61 to +8.19
   * - spur_dbc
     - settling
     - −74.85
     - −67.47
     - −90.81
     - −67.36
   * - spur_dbc, seeds 1 to 10, worst
     - zero-charge runs
     - −63.01
     - −58.29
     - −70.97
     - −58.47
   * - settle_phase_ns (200 ps error to within 10 ps)
     - settling
     - 132.0
     - 124.0
     - 112.0
     - 132.0
   * - settle_freq_ns (N 16 to 17, to 0.1%)
     - settling
     - 196.1
     - 240.1
     - 144.0
     - 240.1
   * - osc_ghz_ten
     - ten-cycle
     - 3.99967
     - 3.99750
     - 4.00119
     - 3.99667
   * - ten_offset_ps, worst
     - ten-cycle
     - 12.03
     - 72.95
     - 11.21
     - 67.16
   * - power_mw
     - ten-cycle
     - 0.862
     - 0.694
     - 1.159
     - 0.738
   * - divider counts at N = 16 and 17
     - divider check
     - right
     - right
     - right
     - right
   * - model settle_phase_ns, settle_freq_ns
     - model preset
     - 120.0, 192.1
     - 116.0, 236.1
     - 108.0, 144.0
     - 120.0, 236.1
   * - CPU, settling / ten-cycle / seeds (s)
     - 
     - 1187 / 438 / 260
     - 1179 / 497 / 243
     - 1186 / 506 / 269
     - 1135 / 429 / 220

At ss the ten-cycle offset walks to 73 ps over the ten cycles, because the fitted oscillator's vctrl for 4.0 GHz
leaves the real ring 0.06% slow. The lock transient at tt is in ``lock_transient_tt.png``, drawn by
``scripts/plot_lock.py`` from an earlier settling run with the same presets, before the pump's mismatch redesign.
The settling run costs about 60% more CPU than before that redesign, because the pump and bias cells now hold 361
devices instead of 177.

The whole loop on transistors
-----------------------------

``make loop CORNER=C`` runs every cell on transistors from the loop bench's presets, with the reference placed 100 ps
ahead of the divider's own fb edge, for 64 reference cycles. Its static phase error is the asymptote a of a fit of
the per-cycle offset to a + b·exp(−t/τ) from the 17th cycle on, and the spur is taken over the last 16 cycles with
that fitted tail removed from vctrl (``loop.md``). Each ran once, outside CI, on a clean clone of commit 50f4860,
whose cells are the ones signed off here (the pump after its mismatch redesign, the ring with its degenerated and
scaled bias chain), with the full netlists and a 2 ps maximum step. The three ran side by side on a machine shared
with other runs (load 11 to 14 on 8 cores), so their CPU times are high by up to a factor of two.

.. list-table::
   :header-rows: 1

   * - Figure (make loop, schematic)
     - tt
     - ss
     - ff
   * - locked (last 20 cycles within 100 ps and 0.1%)
     - 1
     - 1
     - 1
   * - output frequency (GHz)
     - 4.00001
     - 4.00037
     - 3.99999
   * - static phase error, fitted asymptote (ps)
     - +0.05
     - +4.29
     - −0.03
   * - fitted τ (ns), residual (ps rms)
     - 30.7, 0.05
     - 90.4, 0.13
     - 36.9, 0.15
   * - reference spur (dBc)
     - −76.9
     - −52.4
     - −82.9
   * - supply power (mW)
     - 1.468
     - 1.160
     - 1.986
   * - CPU (s), simulated time (ns)
     - 4678, 263
     - 4793, 267
     - 5265, 263

Against the runs before the pump's redesign and the ring's bias change (tt and ss at commit 416d74f, ff at 2bb9747:
static phase +0.76, +4.11 and +0.13 ps, spur −88.2, −53.5 and −83.8 dBc, power 0.820, 0.660 and 1.102 mW), the loop
still locks at every corner within 0.8 ps of its earlier static phase. The power rose with the ring's bias chain at
eight times its current, and the spur at tt rose by 11 dB, still 45 dB inside the limit. At ss the spur is 20 dB above
the settling run's, because the real ring and divider add their own ripple on vctrl, and the fitted tail (41.8 ps at
the 17th cycle, τ = 90 ns) follows the filter's slow pole at ss.

Blocks
------

Each block has its own bench, run with ``make sim BENCH=NAME CORNER=C`` outside signoff; bench ``model`` runs the
block measurements of ``make blocks`` and the start-up run at every corner in CI.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Figure
     - tt
     - ss
     - ff
   * - pfd, make sim, real pump as the load
     - reset pulse width (ps)
     - 74.4
     - 98.1
     - 59.8
   * - pfd, make sim
     - reset delay, 40 to 80 ps wanted (ps)
     - 53.3
     - 69.9
     - 43.0
   * - pfd, make sim
     - up/dn width mismatch at zero offset (ps)
     - −0.21
     - −0.40
     - −0.14
   * - pump, make sim
     - pump current at code 17 (µA)
     - 102.2
     - 82.3
     - 133.9
   * - pump, make sim
     - up/down mismatch over the vctrl range, code 17 (%)
     - 0.18
     - 0.72
     - 0.07
   * - pump, make sim
     - Icp·R1 at code 17 (mV)
     - 409
     - 395
     - 428
   * - pump, make sim
     - buffer offset, worst over the range (mV)
     - 2.1
     - 3.3
     - 1.6
   * - startup, in model
     - vctrl from 0 V to 2/7 VDD (ns)
     - 2.73
     - 3.53
     - 2.11
   * - divider, make sim
     - wrong fb periods, N = 10 to 20 at 2.5, 5.0 and 7.0 GHz
     - 0
     - 0
     - 0
   * - divider, in model
     - wrong fb periods, N = 10 to 20 at band 0's lowest, 7 and 11 GHz
     - 0
     - 0
     - 0
   * - divider, in model
     - codes 15 to 16 and 16 to 15 at the launch time: periods off
     - 0
     - 0
     - 0
   * - outbuf, make sim
     - duty cycle at the stub end, 5.0 GHz (%)
     - 50.15
     - 49.96
     - 50.29

The pump figures are from the redesigned pump, ``make sim BENCH=pump`` at commit 538800c's cells, and the start-up
figures from the sign-off run. The block documents (``pfd.md``, ``pump.md``, ``divider.md``, ``outbuf.md``,
``blocks.md``) give every figure of these benches.

Each block's shortest bench also ran once, outside CI, at the four crossings of the specification's ranges: ss
devices at −40 °C, ff devices at 125 °C with 0.665 V, and ff and ss with the passives at +20% and −20% against
their corner (``crossings.md``). Every block works at every crossing and every row that these benches see holds.
Three figures miss the plan's own aims there: the UGB offset reaches 7.6 mV against 5 mV (ss devices, 125 °C,
passives −20%), vforce settles in 2.1 µs against 1 µs (as at ss), and at ss and −40 °C the ring's local gain at the
bottom of the vctrl range falls to 0.83 of the band's secant against ±15%. Band 0 at ff, 125 °C and 0.665 V starts
at 2.27 GHz, the least margin to 2.5 GHz of any run.

Mismatch
--------

The specification gives every device a 10 mV sigma threshold offset. The benches set it with ``delvtrand`` on every
device of every cell, drawn from fixed seeds 1 to 10 (``scripts/mismatch.py``, one numpy generator for each seed and
cell), and print each seed's value under the row's own name, so that every seed is judged. The figures below are
from the clean-clone sign-off run at commit c75f1c5 (schematic). The pump and its bias did not change since the run
at 7e72dd7, and their rows (the first two) gave the same figures again.

.. list-table::
   :header-rows: 1

   * - Figure, seeds 1 to 10 (bench)
     - tt
     - ss
     - ff
     - ss_wire2
   * - pump current at code 16, mean and sigma (model)
     - 95.8 µA, 9.1%
     - 77.3 µA, 8.0%
     - 125.1 µA, 10.0%
     - 77.3 µA, 8.0%
   * - up/down match at code 16, sigma and worst (model)
     - 5.0%, +10.5%
     - 4.1%, +8.5%
     - 6.0%, +12.3%
     - 4.1%, +8.5%
   * - bandwidth over N = 10 to 20 (model)
     - 10.01 to 14.19 MHz
     - 9.71 to 13.77 MHz
     - 9.93 to 14.68 MHz
     - 9.91 to 13.46 MHz
   * - static phase error, zero-charge offset (loop)
     - −5.41 to +11.99 ps
     - −10.32 to +6.60 ps
     - −5.13 to +11.84 ps
     - see section Doubled wire loads
   * - reference spur at that offset, worst (loop)
     - −62.32 dBc
     - −58.18 dBc
     - −70.02 dBc
     - see section Doubled wire loads
   * - least band overlap (vco)
     - 12.58%
     - see section Oscillator bands
     - 15.14%
     - see section Doubled wire loads
   * - duty at clk_out, 5.0 GHz (duty)
     - 47.41 to 52.40%
     - 47.43 to 51.96%
     - 47.33 to 52.64%
     - 47.29 to 51.64%

The static phase error of a seed is the offset of fb against ref at the detector inputs that gives zero net charge
on the filter over a reference cycle, found from three short runs of refbuf, pfd, bias, cp, ugb, lpf and vforce on
the seeded netlist at the preset code and vctrl, so the detector's, pump's and buffer's offsets are all in it. The
spur is taken from the vctrl ripple at that offset. The pump holds its match because its replica and units are
repeated two-fin copies and an OTA sets the sink's gate from a 64-device master (``pump.md``, section Mismatch).
The duty spread comes from the ring's single stage devices and inverters, and it is the same seeds that sit lowest
and highest at every corner.

A longer duty run over seeds 1 to 100 was made outside sign-off at tt and ss, on the netlists of commit 538800c
(``scripts/run_local.py duty tt --seeds 100``). It measured 92 seeds at tt and 90 at ss, all inside 45 to 55%:
mean 50.10% and sigma 1.40% at tt (46.61 to 53.43%), mean 49.89% and sigma 1.27% at ss (46.72 to 53.05%). The other
seeds were not measured, because the bench allows one band step where 9 seeds need two, and 9 seeds at ss found no
operating point at a thermal node of the ring (``duty.md``, section 100 seeds).

Doubled wire loads
------------------

Nothing analog is drawn, so the design's layout step is the slow corner with every wire load doubled (ss_wire2),
the clock-tree stub's route included. Every row that the benches print at ss is printed there again as its stretch
row. In the clean-clone sign-off run at commit c75f1c5, benches ``duty`` and ``model`` gave their stretch rows at
ss_wire2, and ``signoff_figures.md`` sets them beside ss with their margins: duty 47.29 to 51.64% (margin −0.14
against ss), worst relock 312 ns (+28), bandwidth 9.91 to 13.46 MHz (+0.20 and +0.32), phase margin 61.0° (+0.4) and
jitter 3.14 ps (+0.02), so doubling the wires moves no model or duty margin by much. Benches ``vco`` and ``loop``
stopped there on a singular matrix at a thermal node (note "vco: singular matrix at a thermal node at ss with doubled
wire loads"), so signoff printed those stretch rows as not measured. On the next commit, outside sign-off:

.. list-table::
   :header-rows: 1

   * - Figure at ss_wire2
     - Value
     - At ss
     - Run
   * - band 0 at the lowest vctrl, nominal; seeds (GHz)
     - 1.089; 1.141
     - 1.089; 1.142
     - ``python3 scripts/run_local.py vco ss_wire2``
   * - band 15 at the highest vctrl, nominal; seeds (GHz)
     - 7.605; 7.049
     - 7.906; 7.312
     - same
   * - least adjacent overlap, nominal; seeds (%)
     - 10.40; 9.30
     - 10.20; 9.13
     - same
   * - locked
     - 1
     - 1
     - ``python3 scripts/run_local.py loop ss_wire2``
   * - static phase error, nominal; seeds (ps)
     - +3.54; −11.51
     - +2.08; −10.32
     - same
   * - reference spur, nominal; worst seed (dBc)
     - −67.38; −58.23
     - −67.45; −58.18
     - same
   * - model against transistors, phase and frequency step (%)
     - 12.14, 1.68
     - 9.69, 1.67
     - same

CPU time
--------

The clean-clone run of ``.ci/run`` at commit 7e72dd7 took 82 minutes on 8 cores and about 540 CPU minutes. The run
at commit c75f1c5 adds the flow (about 8 minutes on 2 cores, and again for its fault), the jitter budget in bench
``model`` (about 7 CPU minutes a corner) and the duty fault. It took 7397 s (123 minutes) to its verdict, and its
bench ``vco`` at ss ran past 90 minutes: every
band of the sweep failed its first two starts, and each failed start runs the whole deck before its log is read. On
the next commit a sweep begins each band at the start that served the band before, and bench ``vco`` at ss took
36 minutes (60 CPU minutes) outside sign-off, with two other benches sharing the machine. CI still takes far more
than the 30 minutes it aims at, and ``signoff/pending`` keeps it (cpu_budget).

Jitter
------

Jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
budget in ``noise/`` (``noise.md``) takes the device noise from ``.noise`` on the transistor cells at their bias
points and the ring's phase noise from its impulse sensitivity (32 charge kicks on each ring node in one transient
and ``.noise`` at 16 points of the cycle), and takes every source to the output through the loop's transfer at
N = 20 (5.0 GHz) on the band, trim and lock voltage of the model's cold start. Bench ``model`` prints the total from
1 to 125 MHz as ``jitter_ps`` at every corner.

In the clean-clone sign-off run at commit c75f1c5, bench ``model`` printed 2.37 ps at tt, 3.16 ps at ss, 1.89 ps at
ff and 3.14 ps at ss_wire2 (schematic cells, block parameters measured in the same run, model estimate), the same as
``make noise`` before it, against the specification's 4 ps. The budget meets the binding row at every corner with
0.84 ps to spare at the worst one. The stretch bar of 3 ps is met at tt and ff
and missed at ss by 0.16 ps, where the ring gives 2.87 ps and the pump 1.17 ps. The ring takes most of the budget,
and inside it the V-to-I and bias chain and the starving devices about equally. A first version of the ring's bias
chain, at an eighth of today's current, gave 4.63 ps at tt (note "vco: phase noise set by the bias chain"). The ring's
figure of merit at 1 MHz is −151 dB at tt, against −165 dB for the ideal single-ended ring of its power.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow scripts for ASAP7 with one configuration, one SDC and one short
script (``flow.md``). Bench ``flow`` times the routed design with its extracted parasitics at the kit's slow and
fast libraries, each loaded alone, with a 5% derate. In the sign-off run at commit c75f1c5 it gave a setup slack of
+0.401 ns (slow corner), a hold slack of +0.018 ns (fast corner, a register-bus input) and 0 route violations, on
4662 cells in a 35.2 µm square, as ``make flow`` had before it. No LVS or DRC deck runs beyond the router's own check, because the flow's ``make
lvs`` fails as installed.

Bring-up
--------

The bring-up code in ``sw/`` (C11, gcc) drives the model's register interface through two pipes (``bringup.md``).
It refuses N outside 10 to 20 before writing, waits for calibration and lock with bounded poll counts (400 and 40
polls of 132 ns), and leaves the tile parked with the error bit set when no band reaches the target. ``make
bringup`` at tt walks every N from 10 to 20, then in-band and out-of-band N changes and three supply steps, which
are modelled as a ±2% shift of the ring's frequency (an assumption, not a measured supply sensitivity). On the
committed tt parameters all 23 steps locked, searches within 23.8 to 31.2 µs and in-band changes within 2.1 µs of
the write, the time of the lock detector's two windows. ``make test`` runs it in CI.

Planted faults
--------------

Four faults are planted, each a patch that signoff applies to a copy and whose row must then fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
   * - scounter_mc_stuck_low
     - the swallow counter's mc driver wired to vdd, so odd N count N − 1
     - relock (model, on the transistor divider's counts)
   * - outbuf_pullup_fins
     - the output driver's pull-up given 3 fins a device, copied from the stage before, instead of 12
     - duty_low (duty)
   * - lock_loss_upper_bound_only
     - the loss-of-lock window checks only one side of the count error
     - logic_bench
   * - ref_period_in_ns
     - the reference period written in ns in the SDC that the flow reads in ps
     - logic_setup (flow)

With the output driver's fault, bench ``duty`` at tt on the cells of commit f4c91cf gave 43.25 to 47.27% over the ten
seeds (43.85% nominal), against 48.66 to 52.67% without it.

Not measured yet
----------------

The oscillator's mismatch seeds were not run at the crossings of the corners, the crossings were not repeated on
the present ring, and the whole loop on transistors (``make loop``) has not been repeated on the redesigned pump.
The 100-seed duty run has not been repeated on the present ring.
