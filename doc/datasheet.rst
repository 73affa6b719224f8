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

Figures from the sign-off run ``signoff run signoff/pll.toml`` in CI on a clean clone at commit 7e72dd7, repeated at
commit 7a4f98d with every judged value the same. Every
distinct value that the run judged is in ``signoff_figures.md``, generated from the run's values. Where a row prints several
values (one per band pair, per N, per N change or per mismatch seed), the table gives the worst, and where the fixed
mismatch seeds 1 to 10 are judged too, the nominal part's figure comes first and the seeds' worst second. Rows that
are not met or that no bench measures yet are listed, with the reason, in ``signoff/pending``.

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
     - 1.489; 1.646
     - 1.087; 1.174
     - 2.201; 2.477
     - vco, schematic, nominal; seeds
   * - band_high (GHz)
     - at least 5.0
     - 8.932; 8.142
     - 7.846; 7.229
     - 10.278; 9.198
     - vco, schematic, nominal; seeds
   * - band_overlap, worst pair (%)
     - at least 8
     - 13.35; **4.78**
     - 9.83; **4.26**
     - 16.17; **4.88**
     - vco, schematic, nominal; seeds (not met, pending)
   * - relock, worst in-band N change (ns)
     - at most 500
     - 252
     - 316
     - 168
     - model, on blocks simulated at the corner
   * - bandwidth_low, bandwidth_high (MHz)
     - 8 to 16
     - 10.89 to 12.07; 9.87 to 13.82
     - 10.61 to 12.17; 9.65 to 13.77
     - 11.16 to 12.46; 10.17 to 14.41
     - model, each N from 10 to 20 and each fast-path change; each N with each seed's pump
   * - phase_margin, worst (°)
     - at least 50
     - 63.5; 62.2
     - 62.6; 60.7
     - 61.4; 61.0
     - model, same cases
   * - lock_tt and lock
     - locked = 1
     - 1
     - 1
     - 1
     - loop, settling run, ten-cycle run and divider check, schematic
   * - spur (dBc)
     - at most −32
     - −74.85; −63.01
     - −67.47; −58.29
     - −90.81; −70.97
     - loop, settling run; zero-charge run of each seed; schematic
   * - static_phase (ps)
     - −30 to 30
     - −1.27; −10.04
     - +1.84; −10.43
     - −2.11; +11.53
     - loop, settling run; zero-charge offset of each seed; schematic
   * - power (mW)
     - at most 20, tt
     - 0.862
     - (0.694)
     - (1.159)
     - loop, ten-cycle run, schematic
   * - agree_phase (%)
     - at most 20
     - 9.10
     - 6.47
     - 3.58
     - loop, model against the settling run
   * - agree_frequency (%)
     - at most 20
     - 2.05
     - 1.67
     - 0.01
     - loop, model against the settling run
   * - logic_bench, failed checks
     - 0
     - 0 of 821
     - 
     - 
     - logic, model around the RTL on the tt, ss and ff block parameters
   * - logic_reset, unknown output bits
     - 0
     - 0
     - 
     - 
     - logic, Icarus
   * - duty_low, duty_high (%)
     - 45 to 55
     - 48.66 to 52.67
     - 48.15 to 52.29
     - 48.67 to 53.19
     - duty, schematic, seeds 1 to 10 at 5.0 GHz
   * - jitter
     - at most 4 ps
     - pending
     - pending
     - pending
     - noise budget not built
   * - logic_setup, logic_hold, logic_route
     - see limits
     - pending
     - 
     - 
     - the logic's OpenROAD flow is not built

Power is judged at tt only; the ss and ff values are given for reference. Band overlap is the one row that the
mismatch seeds fail: seed 10 falls to 4.3 to 4.9% at every corner, and 14 to 22 of the 150 seeded pairs of a corner
lie under 8%, while every seed still covers 2.5 to 5.0 GHz (section Mismatch).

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

   * - Figure (vco, sign-off run)
     - tt
     - ss
     - ff
     - ss_wire2
   * - band 0 at the lowest vctrl (GHz)
     - 1.489
     - 1.087
     - 2.201
     - 1.086
   * - band 15 at the highest vctrl (GHz)
     - 8.932
     - 7.846
     - 10.278
     - 7.547
   * - adjacent overlap, 15 pairs (%)
     - 13.35 to 16.08
     - 9.83 to 12.14
     - 16.17 to 20.30
     - 10.04 to 12.50
   * - band 0 at the lowest vctrl, seeds 1 to 10 (GHz)
     - 1.357 to 1.646
     - 1.018 to 1.174
     - 1.962 to 2.477
     - 1.017 to 1.174
   * - band 15 at the highest vctrl, seeds 1 to 10 (GHz)
     - 8.142 to 10.142
     - 7.229 to 8.431
     - 9.198 to 12.288
     - 6.964 to 8.121
   * - adjacent overlap, seeds 1 to 10 (%)
     - 4.78 to 26.55
     - 4.26 to 17.97
     - 4.88 to 34.70
     - 4.44 to 18.21
   * - seeded pairs under 8%
     - 15 of 150
     - 22 of 150
     - 14 of 150
     - 19 of 150

Each seed's band edges come from one stepped transient of the seeded ring with its real load, which visits both ends
of every band (``scripts/vco_seeds.py``). Every seed covers 2.5 to 5.0 GHz at every corner, but the offsets move the
band edges by −11% to +20% against the nominal part, and the bands by different amounts, so adjacent bands no longer meet on some parts.
The worst seed is the same at every corner (seed 10, 4.3 to 4.9%), and seeds 4 and 8 come next at ss (7.5% and
8.2%). At ff, band 0 of seed 4 starts at 2.477 GHz, 1% under the 2.5 GHz limit. The ring's V-to-I mirror and its
single bias devices set this spread (note "vco: band overlap lost to offsets in the ring's bias"). Rows band_overlap
and band_overlap_wire2 stay on the pending list.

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
that fitted tail removed from vctrl (``loop.md``). Each ran once, outside CI: tt and ss on the tree of commit 416d74f, ff on that of commit 2bb9747 (the same loop, with the sweep's fix for the output buffer's latch at ff). These runs predate the pump's mismatch redesign and were not repeated on it.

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
     - 3.99999
     - 4.00034
     - 3.99999
   * - static phase error, fitted asymptote (ps)
     - +0.76
     - +4.11
     - +0.13
   * - fitted τ (ns), residual (ps rms)
     - 92.4, 0.04
     - 88.6, 0.14
     - 37.5, 0.30
   * - reference spur (dBc)
     - −88.2
     - −53.5
     - −83.8
   * - supply power (mW)
     - 0.820
     - 0.660
     - 1.102
   * - CPU (s), simulated time (ns)
     - 1494, 263
     - 1462, 267
     - 1891, 263

The earlier ``make loop CORNER=ss`` printed +10.9 ps, the value of the still-falling tail at the end of the record,
against +4.1 ps for the fitted asymptote here. The spur at ss is 20 dB above the settling run's, because the real
ring and divider add their own ripple on vctrl.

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
from the same sign-off run (schematic).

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
     - 9.87 to 13.82 MHz
     - 9.65 to 13.77 MHz
     - 10.17 to 14.41 MHz
     - 9.82 to 13.71 MHz
   * - static phase error, zero-charge offset (loop)
     - −10.04 to +4.49 ps
     - −10.43 to +6.61 ps
     - −5.12 to +11.53 ps
     - −11.61 to +8.19 ps
   * - reference spur at that offset, worst (loop)
     - −63.01 dBc
     - −58.29 dBc
     - −70.97 dBc
     - −58.47 dBc
   * - least band overlap (vco)
     - 4.78%
     - 4.26%
     - 4.88%
     - 4.44%
   * - duty at clk_out, 5.0 GHz (duty)
     - 48.66 to 52.67%
     - 48.15 to 52.29%
     - 48.67 to 53.19%
     - 48.11 to 51.94%

The static phase error of a seed is the offset of fb against ref at the detector inputs that gives zero net charge
on the filter over a reference cycle, found from three short runs of refbuf, pfd, bias, cp, ugb, lpf and vforce on
the seeded netlist at the preset code and vctrl, so the detector's, pump's and buffer's offsets are all in it. The
spur is taken from the vctrl ripple at that offset. The pump holds its match because its replica and units are
repeated two-fin copies and an OTA sets the sink's gate from a 64-device master (``pump.md``, section Mismatch).
The duty spread comes from the ring's single stage and bias devices, and it is the same seeds that sit lowest and
highest at every corner.

A longer duty run over seeds 1 to 100 was made outside sign-off at tt and ss, on the netlists of commit 538800c
(``scripts/run_local.py duty tt --seeds 100``). It measured 92 seeds at tt and 90 at ss, all inside 45 to 55%:
mean 50.10% and sigma 1.40% at tt (46.61 to 53.43%), mean 49.89% and sigma 1.27% at ss (46.72 to 53.05%). The other
seeds were not measured, because the bench allows one band step where 9 seeds need two, and 9 seeds at ss found no
operating point at a thermal node of the ring (``duty.md``, section 100 seeds).

Doubled wire loads
------------------

Nothing analog is drawn, so the design's layout step is the slow corner with every wire load doubled (ss_wire2),
the clock-tree stub's route included. Every row that the benches print at ss is printed there again as its stretch
row. The table compares the two in the clean-clone sign-off run at commit 7e72dd7 (schematic, model rows from the
model on blocks simulated at the corner). The worst value is the one nearest the limit over the nominal part and
the mismatch seeds, the margin is its distance to the limit (negative when outside), and the last column is how far
doubling the wires moved that margin. ``signoff_figures.md`` holds the same table with every value. Power is judged
at tt only (0.694 mW at ss, 0.738 mW at ss_wire2), and jitter has no figure at any corner yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, worst
     - ss, margin
     - ss_wire2, worst
     - ss_wire2, margin
     - Margin moved
   * - band_low
     - at most 2.5 GHz
     - 1.17439
     - 1.326
     - 1.17354
     - 1.326
     - +0.00085
   * - band_high
     - at least 5 GHz
     - 7.22857
     - 2.229
     - 6.96355
     - 1.964
     - −0.265
   * - band_overlap
     - at least 8 %
     - 4.26007
     - −3.74
     - 4.4435
     - −3.556
     - +0.1834
   * - duty_low
     - at least 45 %
     - 48.1549
     - 3.155
     - 48.1128
     - 3.113
     - −0.0421
   * - duty_high
     - at most 55 %
     - 52.2909
     - 2.709
     - 51.9366
     - 3.063
     - +0.3543
   * - relock
     - at most 500 ns
     - 316
     - 184
     - 312
     - 188
     - +4
   * - bandwidth_low
     - at least 8 MHz
     - 9.647
     - 1.647
     - 9.822
     - 1.822
     - +0.175
   * - bandwidth_high
     - at most 16 MHz
     - 13.767
     - 2.233
     - 13.707
     - 2.293
     - +0.06
   * - phase_margin
     - at least 50 deg
     - 60.66
     - 10.66
     - 60.7
     - 10.7
     - +0.04
   * - lock
     - at least 1
     - 1
     - 0
     - 1
     - 0
     - +0
   * - spur
     - at most -32 dBc
     - −58.29
     - 26.29
     - −58.47
     - 26.47
     - +0.18
   * - static_phase
     - −30 to 30 ps
     - −10.428
     - 19.57
     - −11.614
     - 18.39
     - −1.186
   * - agree_phase
     - at most 20 %
     - 6.47
     - 13.53
     - 9.11
     - 10.89
     - −2.64
   * - agree_frequency
     - at most 20 %
     - 1.67
     - 18.33
     - 1.68
     - 18.32
     - −0.01

Doubling the wire loads moves no margin by much. The top band falls from 7.23 to 6.96 GHz on the slowest seed (7.85
to 7.55 GHz on the nominal part), so the range keeps 1.96 GHz over 5.0 GHz. Band overlap stays unmet on the seeds,
4.44% against 4.26% at ss, because the bands move together. The worst static phase error grows by 1.2 ps, to
−11.6 ps on seed 4, and the model's phase-step agreement moves from 6.5 to 9.1%. The loop stays locked, the worst
relock gains 4 ns, and every other margin moves by less than 0.4 in its unit. At the stub's sink, which no row judges, the duty of seed 9 falls to
45.79% at ss_wire2 against 47.67% at ss (``duty.md``).

CPU time
--------

The whole of ``.ci/run`` on a clean clone at commit 7e72dd7 took 4904 s (82 minutes) on 8 cores and about 540 CPU
minutes, read as the machine's busy time in ``/proc/stat`` over the run. One ngspice run of a crossing shared the
machine for the first 20 minutes, which accounts for about 20 of those CPU minutes. The benches' own counts of their
ngspice CPU time give the split: bench ``vco`` 165 CPU minutes (the sweeps 931 to 1279 s a corner, the ten seeds
1142 to 1557 s a corner), bench ``loop`` about 145 (the settling runs 1135 to 1187 s a corner, the ten-cycle runs 429
to 506 s, the seeds 220 to 269 s), bench ``model`` about 85 (its block runs 1094 to 1382 s a corner), the circuit
fault, which reruns bench ``model`` at tt, ss and ff, about 60, bench ``duty`` 15 and bench ``logic`` and its fault
about 7. The run was then repeated at commit 7a4f98d, which only removes a pending row and gives bench ``vco`` 90 minutes: it passed in 5494 s (92 minutes) with every judged value the same, while an exploratory oscillator run of two ngspice processes shared the machine, so its CPU count is not used here. This is well over the 30 minutes that CI aims at, and ``signoff/pending`` keeps it (cpu_budget).

Jitter
------

Jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
budget in ``noise/`` (``noise.md``) takes the device noise from ``.noise`` on the transistor cells at their bias
points and the ring's phase noise from its impulse sensitivity (32 charge kicks on each ring node in one transient
and ``.noise`` at 16 points of the cycle), and takes every source to the output through the loop's transfer at
N = 20 (5.0 GHz) on the band, trim and lock voltage of the model's cold start. Bench ``model`` prints the total from
1 to 125 MHz as ``jitter_ps`` at every corner.

Before the sign-off run, ``make noise`` (schematic cells, block parameters measured on the same cells, model
estimate) gave 2.37 ps at tt, 3.16 ps at ss and 1.89 ps at ff, against the specification's 4 ps, so the budget meets
the binding row at every corner with 0.84 ps to spare at the worst one. The stretch bar of 3 ps is met at tt and ff
and missed at ss by 0.16 ps, where the ring gives 2.87 ps and the pump 1.17 ps. The ring takes most of the budget,
and inside it the V-to-I and bias chain and the starving devices about equally. A first version of the ring's bias
chain, at an eighth of today's current, gave 4.63 ps at tt (note "vco: phase noise set by the bias chain"). The ring's
figure of merit at 1 MHz is −151 dB at tt, against −165 dB for the ideal single-ended ring of its power.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow scripts for ASAP7 with one configuration, one SDC and one short
script (``flow.md``). Bench ``flow`` times the routed design with its extracted parasitics at the kit's slow and
fast libraries, each loaded alone, with a 5% derate. Before the sign-off run, ``make flow`` gave a setup slack of
+0.401 ns (slow corner), a hold slack of +0.018 ns (fast corner, a register-bus input) and 0 route violations, on
4662 cells in a 35.2 µm square. No LVS or DRC deck runs beyond the router's own check, because the flow's ``make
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
