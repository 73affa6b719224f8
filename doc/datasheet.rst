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

Sections Specification table, Calibration and the loop dynamics, Oscillator bands, Jitter and CPU time give the
clean-clone sign-off run at commit b017e0b, after the ring's bias went to 80n diodes and 1.5 times its current at
commit cad218c. The other sections name the earlier runs they come from, all made before that change, so their
oscillator, loop, drift and duty figures describe the earlier bias. ``signoff_figures.md`` holds every judged value
of the run at b017e0b.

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

Figures from the sign-off run ``signoff run signoff/pll.toml`` in CI on a clean clone of commit b017e0b, with an
empty HOME and a copy of the shared folder beside it. ``.ci/run`` passed its 1226 unit tests, ``make rtl-check`` and
``make bringup``, and the sign-off ended SIGNOFF PASS: lock 2 of 2, spec 36 of 36 and faults 5 of 5 items passed
(exit 0, 35.2 minutes on 8 cores). Every value that the run judged is in ``signoff_figures.md``, generated from
the run's values with ``make figures``, which also sets each one beside the sign-off run at commit 8b1f8f2. Where a
row prints several values (one per band pair, per N, per N change or per mismatch seed), the table gives the worst,
and where the fixed mismatch seeds 1 to 10 are judged too, the nominal part's figure comes first and the seeds'
worst second. The last column gives the figure of the run at 8b1f8f2, before the ring's bias change at cad218c.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench and source
     - At 8b1f8f2 (tt, ss, ff)
   * - band_low (GHz)
     - at most 2.5
     - 1.335; 1.425
     - 0.988; 1.039
     - 1.922; 2.078
     - vco, schematic, nominal; seeds
     - 1.487; 1.582, 1.089; 1.142, 2.190; 2.356
   * - band_high (GHz)
     - at least 5.0
     - 7.983; 7.353
     - 7.031; 6.567
     - 8.978; 8.131
     - vco, schematic, nominal; seeds
     - 8.968; 8.336, 7.763; 7.307, 10.391; 9.524
   * - band_overlap, worst pair (%)
     - at least 8
     - 13.67; 11.84
     - 9.88; 8.73
     - 16.23; 13.97
     - vco, schematic, nominal; seeds
     - 14.48; 12.60, 10.23; 9.16, 17.53; 15.15
   * - relock, worst in-band N change (ns)
     - at most 500
     - 256
     - 328
     - 176
     - model, on blocks simulated at the corner
     - 264, 316, 172
   * - bandwidth_low, bandwidth_high (MHz)
     - 8 to 16
     - 9.96 to 13.92
     - 9.78 to 13.52
     - 10.22 to 14.68
     - model, each N from 10 to 20, each fast-path change, and each N with each seed's pump
     - 10.02 to 14.20, 9.73 to 13.61, 9.93 to 14.66
   * - phase_margin, worst (°)
     - at least 50
     - 62.13
     - 60.97
     - 60.88
     - model, same cases
     - 61.90, 60.86, 60.89
   * - jitter, 1 to 125 MHz at 5.0 GHz (ps rms)
     - at most 4
     - 2.09
     - 2.81
     - 1.68
     - model estimate from .noise and the ring's impulse sensitivity, device noise on an ideal supply (section
       Jitter; supply ripple adds 6.2 to 6.8 ps per mV at 10 MHz, section Continuous lock)
     - 2.19, 2.86, 1.73
   * - lock_tt and lock
     - locked = 1
     - 1
     - 1
     - 1
     - loop, settling run, ten-cycle run and divider check, schematic
     - same
   * - spur (dBc)
     - at most −32
     - −73.33; −62.03
     - −67.13; −58.31
     - −68.90; −68.21
     - loop, settling run with vwin and vpreset on vctrl; zero-charge run of each seed; schematic
     - −69.07; −62.16, −67.01; −58.11, −65.67; −69.37
   * - static_phase (ps)
     - −30 to 30
     - +0.73; +14.09
     - +2.51; −10.03
     - −1.76; +12.36
     - loop, settling run with vwin and vpreset on vctrl; zero-charge offset of each seed; schematic
     - −1.95; +12.25, +2.30; −10.36, −2.39; +11.58
   * - power (mW)
     - at most 20, tt
     - 1.640
     - (1.412)
     - (2.347)
     - loop, ten-cycle run in the loop bench's preset band (10, 11, 7), schematic; a part calibrated at N = 16
       runs band 9 at tt and 6 at ff at a higher vctrl and draws more (1.861 and 2.613 mW in the same run with
       that band set, at commit 708e621 outside CI); at ss both give band 11
     - 1.474, 1.167, 1.995
   * - agree_phase (%)
     - at most 20
     - 3.14
     - 9.39
     - 6.91
     - loop, model against the settling run
     - 8.83, 6.47, 7.15
   * - agree_frequency (%)
     - at most 20
     - 0.01
     - 1.67
     - 0.01
     - loop, model against the settling run
     - 0.01, 1.67, 0.01
   * - duty_low, duty_high (%)
     - 45 to 55
     - 47.32 to 52.47
     - 47.93 to 52.38
     - 47.72 to 53.31
     - duty, schematic, seeds 1 to 10 at 5.0 GHz
     - 47.56 to 52.24, 47.69 to 51.67, 47.41 to 52.58
   * - logic_bench, failed checks
     - 0
     - 0 of 1284
     -
     -
     - logic, model around the RTL on the tt, ss and ff block parameters
     - 0 of 1254
   * - logic_reset, unknown output bits
     - 0
     - 0
     -
     -
     - logic, Icarus
     - same
   * - logic_setup, logic_hold (ns)
     - at least 0
     - +0.217, +0.022
     -
     -
     - flow, routed logic with extracted parasitics at the slow and fast libraries, 5% derate
     - +0.609, +0.020
   * - logic_route, violations
     - 0
     - 0
     -
     -
     - flow, detailed router
     - same


Power is judged at tt only; the ss and ff values are given for reference. The stretch row jitter_3ps is met at
every corner (2.81 ps at ss, 2.74 ps at ss_wire2).

Against the sign-off run at commit 8b1f8f2 the rows moved with the ring's bias (commit cad218c, note "vco: band 0
too fast for the calibration at 2.5 GHz with ff devices, 0.735 V and 125 C"):

- Every band sits about 10% lower (12% at ff), so band_low gained margin and band_high lost some, and the least
  overlaps fell by 0.35 to 1.3 points, most at ff. The seeds at ss keep 8.73% against 8.
- The bias chain runs at 1.5 times its former current with 80n diodes, so the jitter fell at every corner (2.19 to
  2.09 ps at tt, 2.86 to 2.81 ps at ss) although the stage current at the bottom of the range is about a sixth
  lower, and the power at 4.0 GHz rose from 1.474 to 1.640 mW at tt.
- The lock positions, pump codes and bands of every N moved with the bands, and with them the relock times,
  bandwidths, phase margins and the seeds' static phase (worst +14.09 ps at tt against +12.25). The logic bench runs
  99 cases with 1284 checks on the new parameters, since its N changes follow the lock positions.
- The settling run's step guard now holds the step for 250 ps after each falling reference edge, where vwin's
  comparators decide, because the tt run stopped there with a time step too small on the new operating point. No
  corner needed the gear fallback in this run.

The configuration also holds rows of our own from the design reviews, each at every corner but the last two:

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
   * - divide_ratio_17: second fb period over the input period, N = 17 from a 4.25 GHz clock
     - 16.99 to 17.01
     - 17, 17, 17, 17
     - deck ``divide_ratio``, schematic
   * - buffer_duty_low, buffer_duty_high: duty at the output buffer's sink, driven at 5.0 GHz (%)
     - 45 to 55
     - 50.34, 50.28, 50.40, 49.89
     - deck ``buffer_duty``, schematic
   * - drift_lock: cold starts at N = 10 to 20 carried through a temperature ramp to the far end of −40 to 125 °C
       and back and supply steps between 0.665, 0.7 and 0.735 V, counting lost_lock, range_lost, a search or locked
       falling outside a band step
     - 0
     - 0, 0, 0, 0
     - model, on the ring's drift measured on the schematic (section Continuous lock)
   * - oe_error: largest \|f/f_target − 1\| of a reference cycle with oe high, over every model case; from a start
       write until locked rises, only the part above the higher of the old and new targets counts (oe stays high
       through a downward change) (%)
     - at most 1
     - 0.114, 0.120, 0.104, 0.114
     - model
   * - retune_stored: write to within 0.1% for a retune to a calibrated N in another band (ns)
     - at most 1000
     - 572, 604, 600, 608 (worst of each corner's retunes)
     - model
   * - vwin_offset: largest trip offset of the window comparators over seeds 1 to 10 (mV)
     - at most 17
     - 7, 8.125, 6.25, 8.125
     - model bench's seeded comparator runs, schematic
   * - band_low_hot: band 0 at 2/7 VDD with ff devices, 0.735 V and 125 °C (GHz), nominal; worst seed
     - at most 2.5
     - 2.132; 2.241 (ff, 125 °C only)
     - bench ``calibration``, schematic (section Oscillator bands)
   * - calibration_n10_hot: the cold calibration at N = 10 locks within 0.1% without err_range, same conditions
     - 1
     - 1 on the nominal part and every seed (ff, 125 °C only)
     - bench ``calibration``, bands 0 to 2 on the schematic in the model with the logic RTL


Calibration and the loop dynamics
---------------------------------

Bench ``model`` measures every block at the corner (``doc/blocks.md``) and runs the real-number model around the
logic RTL on those parameters (``doc/model.md``). A cold start at each N from 10 to 20 runs from reset with vctrl at
0 V: the sequencer holds vctrl at mid-supply, searches from band 0 upward, counts the chosen band at 0.4 and 0.6 of
VDD, sets the pump code from the difference of the two counts, and closes the loop. Every N change whose predicted
lock voltage lies inside the band then takes the fast path (divider reload and the code rescaled by N_new/N_cal),
and its relock is the time from the register write to the last reference cycle more than 0.1% off the new target.
Bandwidth and phase margin come from the open loop with Kvco as the local slope of the corner's table at the lock
voltage, at the band and code that the logic chose, after each cold start and after each fast-path change. The
figures below are those of bench ``model`` in the clean-clone sign-off run at commit b017e0b, on block parameters
measured on the schematic in the same run.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
     - ss_wire2
   * - band chosen, N = 10 to 20
     - 5 to 11
     - 7 to 13
     - 1 to 9
     - 7 to 13
   * - pump code after the gain trim
     - 15 to 16
     - 16 to 17
     - 14 to 15
     - 16 to 17
   * - cold start, write to locked (µs)
     - 24.8 to 32.2
     - 28.0 to 33.2
     - 21.6 to 30.1
     - 28.0 to 33.2
   * - in-band N changes (fast path)
     - 20
     - 14
     - 20
     - 15
   * - relock (ns)
     - 184 to 256
     - 228 to 328
     - 144 to 176
     - 224 to 304
   * - bandwidth (MHz)
     - 10.03 to 12.19
     - 10.61 to 11.89
     - 10.57 to 12.34
     - 10.69 to 12.10
   * - phase margin (°)
     - 63.4 to 64.5
     - 62.9 to 64.3
     - 61.2 to 61.4
     - 62.6 to 64.2
   * - bandwidth with each seed's pump (MHz)
     - 9.96 to 13.92
     - 9.78 to 13.52
     - 10.22 to 14.68
     - 9.67 to 13.76
   * - phase margin with each seed's pump (°)
     - 62.1 to 64.5
     - 61.0 to 65.1
     - 60.9 to 61.4
     - 60.6 to 65.2

The cold start is longer than the plan's 30 µs budget at some N, because the search spends 264 reference cycles on
each band below the chosen one. In the same run, bench ``logic`` (``doc/logic.md``) closed the same loops at tt, ss
and ff on the committed block parameters, with N changes at the ends of bands, out-of-range and unreachable targets,
a reset in mid-calibration, loss of lock at ±1%, band tracking both ways, stored and guided retunes and upward
in-band changes, and none of its 1284 checks over 99 cases failed.

Against the sign-off run at commit 8b1f8f2, before the ring's bias change, the bands chosen moved up by one
at tt and ss and by one or two at ff, the worst relock went from 264 to 256 ns at tt and from 316 to 328 ns at ss,
and the least phase margin stayed at 60.9° or more at every corner.

The seeded rows keep each N's band, trim code and lock voltage from the nominal cold start and replace the pump's
code currents by those of the seed, measured on transistors at VDD/2 (``scripts/pump_seeds.py``). The trim sees
only the oscillator's gain, so a seed's pump current moves its bandwidth in proportion. Over seeds 1 to 10 the
code-16 current has a sigma of 9.1%, 8.0% and 10.0% at tt, ss and ff, and every seed's bandwidth stays inside
8 to 16 MHz. Each corner's bandwidths scaled by 1 ± 3 sigma of its pump current would reach about 7.2 and 16.4 MHz
(ff), so the spread stays on the pending list (mismatch).

Continuous lock
---------------

The tile's supply, frequency and temperature keep changing, so the loop must hold its lock through them and retune
to any N without a search once calibrated. Four parts do that (``logic.md``):

- ``vwin``, two clocked comparators on vctrl against 0.725 and 0.275 VDD, sampled on the falling reference edge and
  read by the logic every cycle (``vwin.md``);
- band tracking: while the loop is closed, sixteen cycles in a row of vwin_hi or vwin_lo step the band by one, with
  vctrl preset to the point the calibration counts predict in the new band, and the loop closes again without a
  search or lost_lock;
- a stored calibration of every N (band, trim and the gain counts times N), so that a retune to a calibrated N in
  another band loads its band and trim and presets vctrl through ``vpreset``, a 16-tap DAC (``vpreset.md``), and
  the first lock window checks the result;
- out of range: at band 0 or 15 with vctrl past a threshold, oe and locked fall on one edge, 1.5 reference cycles
  after the comparator, and lost_lock and range_lost are set.

The ring's drift is measured for every band at both thresholds at every corner (``drift.md``), and the model uses
it for the temperature ramps and supply steps below.

.. image:: vco_drift.png
   :alt: The ring's frequency change from -40 to 125 °C and from 0.665 to 0.735 V, every band, at 0.275 and 0.725 VDD, tt, ss and ff

The figures below are those of bench ``model`` in the clean-clone sign-off run at commit 8b1f8f2, on the ring's
drift, the window comparators and the preset DAC measured on the schematic in the same run. Each cold start at N = 10
to 20 is carried on through a temperature ramp from the corner's temperature to the far end of −40 to 125 °C and back
(20 µs each way) and supply steps to 0.735, 0.665 and 0.735 V and back to the corner's (1 µs ramps). The stored
retunes run after every N was calibrated once, the last two after a temperature ramp across the whole range.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
     - ss_wire2
   * - drift_lock: cases with lost_lock, range_lost, a search or locked falling outside a band step (of 11)
     - 0
     - 0
     - 0
     - 0
   * - band steps of tracking in those cases
     - 0
     - 5
     - 1
     - 3
   * - oe low for one band step in the drift cases below (ns)
     - 1420
     - 1420
     - 1420
     - 1420
   * - retune_stored, write to within 0.1% (ns)
     - 420 to 612 (9 retunes)
     - 432 to 676 (9 retunes)
     - 452 to 568 (9 retunes)
     - 448 to 624 (9 retunes)
   * - oe_error, worst cycle with oe high (%)
     - 0.109
     - 0.117
     - 0.104
     - 0.118
   * - drift of −15% and +20% at N = 16
     - one band step each, no loss
     - one band step each, no loss
     - one band step each, no loss
     - one band step each, no loss
   * - drift past a band end, vwin to oe low (reference cycles)
     - 1.5
     - 1.5
     - 1.5
     - 1.5
   * - vwin_offset, worst over seeds 1 to 10 and both sides (mV)
     - 7
     - 8.125
     - 6.25
     - 8.125

The ring speeds up with temperature and supply at every corner, most at the low control voltage and in the low
bands: at tt band 8 moves +10.7% from −40 to 125 °C at 0.275 VDD and +6.3% at 0.725 VDD, and +5.1% and +4.0% from
0.665 to 0.735 V (``drift.md``, schematic). Every oe_error worst case is the +20% drift at N = 16, where oe is high
with the loop 0.1% above its target while it follows the drift.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The jitter row is device noise on an ideal supply. Ripple on the tile's supply moves the ring through its supply
gain, and the loop passes that to the output by its transfer. ``python3 -m noise.supply`` locks the model at N = 20,
measures the ring at the lock point at the corner's VDD and 10 mV either side on the schematic, and gives the peak
edge-time deviation at 5.0 GHz for a 1 mV sine on the supply (``drift.md``, working tree of commit 691e183):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply gain at the lock (GHz/V)
     - 1 MHz (ps/mV)
     - 10 MHz (ps/mV)
     - 100 MHz (ps/mV)
   * - tt
     - 2.48
     - 3.07
     - 6.62
     - 0.84
   * - ss
     - 2.29
     - 3.75
     - 6.18
     - 0.76
   * - ff
     - 2.41
     - 2.09
     - 6.77
     - 0.84

The deviation peaks near the loop's unity-gain frequency (about 12 MHz), where the loop no longer removes the ring's
phase but does not yet filter it. Only the ring and its load see the ripple in these runs; the pump, filter, divider
and reference sit on an ideal supply.

Oscillator bands
----------------

Bench ``vco`` measures the band edges on the transistor schematic, with the ring loaded by the real prescaler, output
buffer and clock-tree stub as in the loop. The band code c switches in the 15 − c thermometer elements, so band 0 is
the slowest. Every band is read at 2/7 and 5/7 of VDD (the pump's compliance range) in three stepped transients, one
for each group of bands (0 to 5, 6 to 10 and 11 to 15). Each begins in its highest band with the plates of the off
elements preset to their settled level, steps the bands down, and runs at a maximum time step of a sixtieth of the
fastest period it can meet (``scripts/vco_seeds.py``, note "vco: stepped runs at a larger time step"). Against runs
at a 1 ps step, the edges are good to 0.1% and the overlaps to 0.1 point. The nominal part runs on the netlist with
its parallel identical devices merged (173 devices as 103), and each mismatch seed on its own copy with every device.
Overlap is (top of the lower band − bottom of the upper band) / bottom of the upper band.

The figures below are those of the clean-clone sign-off run at commit b017e0b (schematic).

.. list-table::
   :header-rows: 1

   * - Figure (vco)
     - tt
     - ss
     - ff
     - ss_wire2
   * - band 0 at the lowest vctrl (GHz)
     - 1.335
     - 0.988
     - 1.922
     - 0.988
   * - band 15 at the highest vctrl (GHz)
     - 7.983
     - 7.031
     - 8.978
     - 6.776
   * - adjacent overlap, 15 pairs (%)
     - 13.67 to 16.33
     - 9.88 to 12.14
     - 16.23 to 20.34
     - 10.12 to 12.48
   * - band 0 at the lowest vctrl, seeds 1 to 10 (GHz)
     - 1.228 to 1.425
     - 0.922 to 1.039
     - 1.736 to 2.078
     - 0.922 to 1.039
   * - band 15 at the highest vctrl, seeds 1 to 10 (GHz)
     - 7.353 to 8.389
     - 6.567 to 7.311
     - 8.131 to 9.526
     - 6.333 to 7.044
   * - adjacent overlap, seeds 1 to 10 (%)
     - 11.84 to 19.05
     - 8.73 to 14.23
     - 13.97 to 23.60
     - 9.03 to 14.63

Against the sign-off run at commit 8b1f8f2, band 0 at the lowest vctrl fell from 1.487 to 1.335 GHz at tt, from
1.089 to 0.988 GHz at ss and from 2.190 to 1.922 GHz at ff, and band 15 at the highest from 8.968 to 7.983, 7.763 to
7.031 and 10.391 to 8.978 GHz. The bias diodes of the ring are now 80n long against its 40n starving devices, so
they copy about half the bias chain's current into the ring, and the chain runs at 1.5 times its former current
(note "vco: band 0 too fast for the calibration at 2.5 GHz with ff devices, 0.735 V and 125 C"). The device count
and order did not change, so each seed carries the same offsets as before.

The ring runs fastest with ff devices at the high supply and 125 °C, a crossing the sign-off corners do not hold (ff
is at −40 °C). Bench ``calibration`` runs there, through the row's ``at`` key. It measures bands 0 to 2 of the
nominal part and of each seed with the loop's osc load on transistors, puts them into the model's table over the
parameters committed for ff, and runs the logic's cold calibration at N = 10 in the model. In the same sign-off run
band 0 at 2/7 VDD came out at 2.132 GHz on the nominal part and 1.972 to 2.241 GHz over the seeds (row
band_low_hot), and every part calibrated and locked at 2.5 GHz (row calibration_n10_hot), in band 0 or 1 with the
predicted lock position p at 0.16 to 0.98 tap units against the logic's guard of −0.35. Before the bias change,
seeds 2, 3, 6 and 9 ended that calibration in err_range.

Every seed covers 2.5 to 5.0 GHz at every sign-off corner and calibrates at 2.5 GHz with ff devices at 0.735 V and
125 °C, and no seeded pair of adjacent bands overlaps by less than 8%. The
V-to-I mirror is degenerated by source resistors, which carry no offset, and the bias diodes are split into repeated
devices, so that the offsets no longer move the tuning span (note "vco: band overlap lost to offsets in the ring's
bias", whose three recorded attempts led there).

The tuning curves at tt are in ``vco_tuning_tt.png``, drawn by ``scripts/plot_vco.py`` from the ``vco_table.csv``
of ``vco --nominal``, which reads every band from 2/7 to 5/7 of VDD every 25 mV in the same stepped transients. That
run was made at tt outside sign-off for commit fc91696 (band 0 from 1.335 GHz, band 15 to 7.980 GHz, least overlap
13.68%, local gain 0.90 to 1.04 of each band's secant).

The closed loop
---------------

Bench ``loop`` presets the band, the lock voltage and the pump code from the corner's own oscillator, then runs the
settling run (detector, pump, buffer, bias, filter and forcing switches on transistors, with the oscillator and
divider fitted to that corner's oscillator), the ten-cycle run (every cell on transistors, with the clock-tree
stub), and a count of the transistor divider at N = 16 and 17 from 4.0, 4.25 and 5.0 GHz. locked is 1 only when the
settling run holds lock before and after N steps from 16 to 17, the ten cycles count 16 with corrections of the right
sign, the ten-cycle oscillator is within 0.5% of 4.0 GHz with every offset within 100 ps, and the divider counts
right. The model then runs the settling run's two cases from the same presets, with the pump, detector and divider
measured in the same bench. The oscillator is measured for the presets in the stepped transients of bench ``vco``
(16 bands at three points, then nine points for the fit). The nominal runs use netlists with their parallel identical
devices merged (827 devices as 490), and the settling run steps up to 200 ps between edges under a step guard that
holds 4 ps around each edge and the N step (note "loop: settling run stops at the first fb edge with a longer time
step").

The figures below are those of the clean-clone sign-off run at commit e656563 (schematic, with the model's rows
marked).

.. list-table::
   :header-rows: 1

   * - Figure (loop)
     - Run
     - tt
     - ss
     - ff
     - ss_wire2
   * - preset band, pump code
     - presets
     - 8, 15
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
     - −1.70
     - +1.88
     - −2.04
     - +3.31
   * - static_phase_ps, seeds 1 to 10
     - zero-charge runs
     - −5.45 to +12.25
     - −10.36 to +6.61
     - −5.10 to +11.58
     - −11.61 to +8.23
   * - spur_dbc
     - settling
     - −75.06
     - −67.53
     - −88.37
     - −67.42
   * - spur_dbc, seeds 1 to 10, worst
     - zero-charge runs
     - −62.16
     - −58.11
     - −69.37
     - −58.26
   * - settle_phase_ns (200 ps error to within 10 ps)
     - settling
     - 136.0
     - 124.0
     - 112.0
     - 132.0
   * - settle_freq_ns (N 16 to 17, to 0.1%)
     - settling
     - 200.1
     - 240.1
     - 144.0
     - 244.1
   * - osc_ghz_ten
     - ten-cycle
     - 4.00194
     - 4.00168
     - 4.00286
     - 4.00111
   * - ten_offset_ps, worst
     - ten-cycle
     - 11.92
     - 15.62
     - 26.00
     - 8.88
   * - power_mw
     - ten-cycle
     - 1.468
     - 1.161
     - 1.987
     - 1.217
   * - divider counts at N = 16 and 17
     - divider check
     - right
     - right
     - right
     - right
   * - model settle_phase_ns, settle_freq_ns
     - model preset
     - 124.0, 196.1
     - 116.0, 236.1
     - 104.0, 144.0
     - 120.0, 240.1
   * - agree_phase_pct, agree_freq_pct (model against the settling run)
     - both
     - 8.83, 2.00
     - 6.47, 1.67
     - 7.15, 0.01
     - 9.11, 1.65
   * - CPU, settling / ten-cycle / seeds (s)
     -
     - 115 / 187 / 114
     - 131 / 196 / 104
     - 121 / 214 / 127
     - 126 / 179 / 112

Against the sign-off run at commit c75f1c5, the settling run's static phase moved by at most 0.2 ps and its spur by
at most 0.7 dB, with the settling run now under its step guard. The seeds' zero-charge offsets moved by up to 0.27 ps
(+11.84 to +11.58 ps for seed 8 at ff) and their worst spur by up to 0.7 dB (−70.02 to −69.37 dBc at ff), which is
not traced. The model's agreement moved further, agree_phase_pct from 6.07, 9.69 and 3.71% to 8.83, 6.47 and 7.15%
at tt, ss and ff, and agree_freq_pct at tt from 0.01 to 2.00%, which is one reference cycle of settle_freq_ns (196
against 200 ns). Two things changed under them at once, the settling run's step guard and the presets from the
stepped band table, and they were not run apart.

In the ten-cycle run the first cycle's offset is the worst at every corner, and the offsets then settle to a few
picoseconds. The worst offsets were 12.03, 72.95, 11.21 and 67.16 ps at tt, ss, ff and ss_wire2 in the sign-off run
at commit 7e72dd7, and are now 11.92, 15.62, 26.00 and 8.88 ps, which is not traced. The power at tt, 0.862 mW in
that run, is now the same as in the sign-off run at commit c75f1c5 (1.468 against 1.467 mW), after the ring's bias
chain went to eight times its current (note "vco: phase noise set by the bias chain"). The settling run took 115 to
131 CPU seconds here, against 435 to 470 s at commit 6613da6 on an earlier, slower machine (section CPU time) and
1135 to 1187 s in the run at commit 7e72dd7 before the step guard and the merged netlists.

The lock transient at tt is in ``lock_transient_tt.png``, drawn by ``scripts/plot_lock.py`` from the settling run at
tt of the sign-off run at commit b017e0b (band 10, pump code 15, preset vctrl 0.247 V). The 200 ps phase error
settles within about 60 ns, and the step from N = 16 to 17 at 400 ns takes fb − ref to about 720 ps and back to
zero by about 650 ns, with vctrl settling from 0.247 to 0.321 V.

The whole loop on transistors
-----------------------------

``make loop CORNER=C`` runs every cell on transistors from the loop bench's presets, with the reference placed 100 ps
ahead of the divider's own fb edge, for 64 reference cycles. Its static phase error is the asymptote a of a fit of the
per-cycle offset to a + b·exp(−t/τ) from the 17th cycle on, and the spur is taken over the last 16 cycles with that
fitted tail removed from vctrl (``loop.md``). Each ran once, outside CI, on a clean clone of commit 50f4860, whose
transistor cells are those of the clean-clone sign-off run at commit e656563 (the pump after its mismatch redesign,
the ring with its degenerated and scaled bias chain), with the full netlists and a 2 ps maximum step. The three ran
side by side on a machine shared with other runs (load 11 to 14 on 8 cores), so their CPU times are high by up to a
factor of two.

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

The detector's figures are from ``make sim BENCH=pfd`` at commit 9f69b18, with the pump of that commit as its load,
before the pump's mismatch redesign. The divider's ``make sim`` figures are from commit 42b7fd4 and the output
buffer's from commit 3d7a43a, whose divider and buffer cells are those signed off. The pump figures are from the
redesigned pump, ``make sim BENCH=pump`` at commit 538800c's cells. The start-up time and the divider's figures in the
model are those of bench ``model`` in the clean-clone sign-off run at commit e656563 (schematic). The block documents
(``pfd.md``, ``pump.md``, ``divider.md``, ``outbuf.md``, ``blocks.md``) give every figure of these benches.

Each block's shortest bench also ran once, outside CI, at the four crossings of the specification's ranges: ss
devices at −40 °C, ff devices at 125 °C with 0.665 V, and ff and ss with the passives at +20% and −20% against
their corner (``crossings.md``), on the netlists of commit 538800c. Every block works at every crossing and every
row that these benches see holds. Three figures miss the plan's own aims there: the UGB offset reaches 7.6 mV
against 5 mV (ss devices, 125 °C, passives −20%), vforce settles in 2.1 µs against 1 µs (as at ss), and at ss and
−40 °C the ring's local gain at the bottom of the vctrl range falls to 0.83 of the band's secant against ±15%. The
present ring, run again at ss and −40 °C in the stepped transients for commit 34a803b, gives 0.815. Band 0 at ff,
125 °C and 0.665 V starts at 2.27 GHz, the least margin to 2.5 GHz of any run.

Mismatch
--------

The specification gives every device a 10 mV sigma threshold offset. The benches set it with ``delvtrand`` on every
device of every cell, drawn from fixed seeds 1 to 10 (``scripts/mismatch.py``, one numpy generator for each seed and
cell), and print each seed's value under the row's own name, so that every seed is judged. The figures below are
from the clean-clone sign-off run at commit e656563 (schematic, with the model's rows on the seeds' pump currents
simulated in the same run). The pump and its bias have not changed since commit 538800c, and the first two rows are
the same as in the sign-off runs at commits 7e72dd7 and c75f1c5.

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
     - 10.02 to 14.20 MHz
     - 9.73 to 13.61 MHz
     - 9.93 to 14.66 MHz
     - 9.67 to 13.29 MHz
   * - static phase error, zero-charge offset (loop)
     - −5.45 to +12.25 ps
     - −10.36 to +6.61 ps
     - −5.10 to +11.58 ps
     - −11.61 to +8.23 ps
   * - reference spur at that offset, worst (loop)
     - −62.16 dBc
     - −58.11 dBc
     - −69.37 dBc
     - −58.26 dBc
   * - least band overlap (vco)
     - 12.60%
     - 9.16%
     - 15.15%
     - 9.36%
   * - duty at clk_out, 5.0 GHz (duty)
     - 47.56 to 52.24%
     - 47.69 to 51.67%
     - 47.41 to 52.58%
     - 47.58 to 51.24%

The static phase error of a seed is the offset of fb against ref at the detector inputs that gives zero net charge on
the filter over a reference cycle, found from one short run of refbuf, pfd, bias, cp, ugb, lpf and vforce on the
seeded netlist at the preset code and vctrl, with fb at −40, 0 and +40 ps in turn, so the detector's, pump's and
buffer's offsets are all in it. The spur is taken from the vctrl ripple at that offset. The pump holds its match
because its replica and units are repeated two-fin copies and an OTA sets the sink's gate from a 64-device master
(``pump.md``, section Mismatch). The duty spread comes from the ring's single stage devices and inverters, and it is
the same seeds that sit lowest and highest at every corner. Against the sign-off run at commit c75f1c5 the seeds' duty
moved by up to 0.4 point (47.29 to 51.64% then and 47.58 to 51.24% now at ss_wire2), because the duty bench now starts
every run from the ring's and the buffer's running state (note "duty: the measured cycles came before the ring and the
buffer had settled"). The other rows moved as given in sections Calibration and the loop dynamics, Oscillator bands
and The closed loop.

A longer duty run over seeds 1 to 100 was made outside sign-off on the present ring and bench
(``scripts/run_local.py duty CORNER --seeds 100``, tt and ss on the tree of bc36e0e with the bench of 167ee44, ff
at 6613da6). Every seed was measured at every corner, and all lie inside 45 to 55%: 46.52 to 52.71% with a sigma of
1.29% at tt, 46.87 to 52.19% (1.11%) at ss and 46.77 to 53.12% (1.40%) at ff (``duty.md``, section 100 seeds).

Doubled wire loads
------------------

Nothing analog is drawn, so the design's layout step is the slow corner with every wire load doubled (ss_wire2),
the clock-tree stub's route included. Every row that the benches print at ss is printed there again as its stretch
row. In the clean-clone sign-off run at commit 8b1f8f2 every bench printed its stretch rows at ss_wire2 (schematic,
and model where marked):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_wire2
     - ss
   * - band 0 at the lowest vctrl, nominal; seeds (GHz, vco)
     - 1.088; 1.022 to 1.141
     - 1.089; 1.023 to 1.142
   * - band 15 at the highest vctrl, nominal; seeds (GHz, vco)
     - 7.477; 7.045 to 7.748
     - 7.763; 7.307 to 8.047
   * - least adjacent overlap, nominal; seeds (%, vco)
     - 10.44; 9.36
     - 10.23; 9.16
   * - duty at clk_out, seeds (%, duty)
     - 47.58 to 51.24
     - 47.69 to 51.67
   * - relock, worst (ns, model)
     - 320
     - 316
   * - bandwidth, every case and seed (MHz, model)
     - 9.67 to 13.29
     - 9.73 to 13.61
   * - phase margin, least (°, model)
     - 61.2
     - 60.9
   * - jitter, 1 to 125 MHz at 5.0 GHz (ps rms, model estimate)
     - 2.8
     - 2.9
   * - locked (loop)
     - 1
     - 1
   * - static phase error, settling run; seeds (ps, loop)
     - +3.40; −11.61 to +8.23
     - +2.30; −10.36 to +6.61
   * - reference spur, settling run; worst seed (dBc, loop)
     - −66.37; −58.26
     - −67.01; −58.11
   * - power, ten-cycle run (mW, loop)
     - 1.223
     - 1.167
   * - model against the settling run, phase and frequency (%, loop)
     - 9.11, 0.01
     - 6.47, 1.67

Doubling the wires lowers band 15 by 3.7% and the seeds' duty by up to 0.4 point, and it moves no other margin by
much. Against the run at commit e656563 only the loop's figures moved at ss_wire2, with vwin and vpreset on vctrl:
the static phase from +3.31 to +3.40 ps, the spur from −67.42 to −66.37 dBc and the power from 1.217 to
1.223 mW.

CPU time
--------

The whole ``.ci/run`` must stay within 150 CPU minutes, so that it ends inside CI's 120 minutes on a machine with
2 cores with room for the next cells. **The budget is not met.** The clean-clone run at commit b017e0b took 244.5
CPU minutes (14,500 s user and 170 s system, from ``/usr/bin/time -v`` around ``.ci/run``) and 35.2 minutes on 8
cores, with nothing else running on the machine. Bench model took 77.6 CPU minutes, bench loop 69.8, bench vco 38.6,
the flow 29.7, bench duty 7.7 and bench calibration, new in this run, 6.0 at its one corner. The run at 8b1f8f2
took 255.6 CPU minutes and the one at 91e4f58 257.9. The item stays on the pending list (ci_cpu) with this figure.

``doc/cpu_time.md`` gives every bench at every corner for the run at b017e0b, generated from its logs with ``make
figures``. The continuous-lock work added these parts, per corner unless marked, measured in the run at 8b1f8f2:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU s (tt)
     - What it runs
   * - drift in bench model
     - 190.4
     - the ring at 10 temperature, supply and control-voltage points, three stepped runs each
   * - vwin in bench model
     - 77
     - trips, decision time and kickback on the nominal part, and the ten seeds' trip searches
   * - preset DAC in bench model
     - 9.7
     - taps, resistance, settling and leakage
   * - continuous-lock model cases
     - 132.1 (all model runs)
     - temperature ramps and supply steps after every cold start, stored retunes, drift cases
   * - vwin and vpreset in bench loop
     - about 300
     - the same settling and ten-cycle runs with the two cells on vctrl (1095 s at ff against 602 at e656563)
   * - flow (once)
     - 1888
     - 9127 standard cells to route instead of 3862
   * - logic bench and its new fault (once each)
     - about 260
     - 96 model cases instead of 82, and the tracking fault's rerun

The three recorded attempts at this budget during the continuous-lock work: 231.8 CPU minutes at commit 59263a8, in
which the loop's settling run stopped at tt and ss so that two of its four corners ended early, 262.8 at 4c6d44b,
and 255.6 at 8b1f8f2. The largest shares left are bench model (86.8 CPU minutes), bench loop (77.0), bench
vco (36.3) and the flow (31.5). A saving needs a smaller logic for the router and cheaper runs of vwin on vctrl, which
are the next work on this item.

Jitter
------

Jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
budget in ``noise/`` (``noise.md``) takes the device noise from ``.noise`` on the transistor cells at their bias
points and the ring's phase noise from its impulse sensitivity (16 charge kicks on each ring node in one transient
and ``.noise`` at 16 points of the cycle), and takes every source to the output through the loop's transfer at
N = 20 (5.0 GHz) on the band, trim and lock voltage of the model's cold start. Each element of the ring's bias chain
is referred to vctrl through its own gains, and the pump's gated noise is folded from its simulated spectrum. The
decks run on the netlists with parallel identical devices merged, every cell on an ideal supply, so the figure holds
device noise only, and it is given to 0.1 ps. Bench ``model`` prints the total from 1 to 125 MHz as ``jitter_ps`` at
every corner.

In the clean-clone sign-off run at commit b017e0b, bench ``model`` printed 2.1 ps at tt, 2.8 ps at ss, 1.7 ps at ff
and 2.7 ps at ss_wire2 (model estimate from sensitivities simulated on the schematic cells and device noise on an
ideal supply, block parameters measured in the same run), against the specification's 4 ps. The budget meets the
binding row at every corner with 1.2 ps to spare at the worst one, and the stretch bar of 3 ps at every corner. At
ss the ring gives 2.7 ps and the pump and its bias 0.7 ps. The ring takes about 90% of the power at every corner.
The run at 8b1f8f2, before the ring's bias went to 80n diodes and 1.5 times its current, gave 2.2, 2.9, 1.7 and
2.8 ps. The sign-off run at commit c75f1c5
gave 2.4, 3.2, 1.9 and 3.1 ps, and at ss 2.9 ps from the ring and 1.2 ps from the pump, before the budget was
reworked as above (notes "Noise budget: the ring's bias chain referred to vctrl by summed powers" and "Noise budget:
the pump's gated noise taken as white"). The first jitter budget, run at tt on the ring's first bias chain at an
twelfth of today's current, gave 4.63 ps (note "vco: phase noise set by the bias chain"). The ring's figure of merit
at 1 MHz, a model estimate of the same kind, is −152 dB at tt in the sign-off run, against −165 dB for the ideal
single-ended ring of its power.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow scripts for ASAP7 with one configuration, one SDC and one short
script (``flow.md``). Bench ``flow`` times the routed design with its extracted parasitics at the kit's slow and
fast libraries, each loaded alone, with a 5% derate. In the sign-off run at commit 8b1f8f2 it gave a setup slack of
+0.609 ns, a hold slack of +0.020 ns and 0 route violations, on 9127 standard cells (423 of them taps) in a
die of 2499.6 µm². The stored calibration and tracking took the logic from 3862 standard cells at e656563, and the
flow's CPU from 558 to 1888 s (note "Logic: the continuous-lock logic tripled the cell count"). No LVS or DRC
deck runs beyond the router's own check, because the flow's ``make lvs`` fails as installed.

Bench ``logic`` ran 1254 checks over 96 cases in the same run, with none failed. Case start_writes reads
status on every reference edge after a cold calibration, a park, an in-band change and a repeated write at tt, ss
and ff, and every case checks that locked is never set while cp_en is low or the tile is uncalibrated. The tracking
cases check one band step each way with its preset code and timing, the stored and guided cases the retunes through
the stored calibration, and the out-of-range case that oe and locked fall on one edge within two cycles.

Bring-up
--------

The bring-up code in ``sw/`` (C11, gcc) drives the model's register interface through two pipes (``bringup.md``).
It refuses N outside 10 to 20 before writing, waits for calibration and lock with bounded poll counts, and leaves
the tile parked with the error bit set when no band reaches the target. ``make bringup`` at tt boots by calibrating
every N from 10 to 20 once, then retunes through the stored calibration in and out of band, steps the supply between
0.665, 0.7 and 0.735 V with the ring moved by the measured supply gain of its band, and ramps the temperature to 125
and −40 °C and back. On the committed tt parameters (all measured by ``make blocks`` at commit 3056e57) all 37 steps
locked or held lock: searches within 23.8 to 31.2 µs, stored retunes within 2.51 µs and the in-band change within
2.12 µs of the write (times to the status read that saw locked), and the supply and temperature steps (−4.16 to
+2.72% and −8.18 to +5.37% of the ring) with lock held and no tracking step. ``make test`` runs it in CI.

Planted faults
--------------

Five faults are planted, each a patch that signoff applies to a copy and whose row must then fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
   * - scounter_mc_stuck_low
     - the swallow counter's mc driver wired to vdd, so odd N count N − 1
     - divide_ratio_17 (deck ``divide_ratio``, the divider chain at N = 17 on transistors)
   * - outbuf_pullup_fins
     - the output driver's pull-up given 3 fins a device, copied from the stage before, instead of 12
     - buffer_duty_low (deck ``buffer_duty``, the buffer and its stub driven at 5.0 GHz)
   * - lock_loss_upper_bound_only
     - the loss-of-lock window checks only one side of the count error
     - logic_bench
   * - ref_period_in_ns
     - the reference period written in ns in the SDC that the flow reads in ps
     - logic_setup (flow)
   * - tracking_step_wrong_way
     - a band step under the window comparators moves the band down on vwin_hi and up on vwin_lo
     - logic_bench (48 failed checks over the tracking, stored and guided-limit cases at tt, ss and ff)

The two circuit faults are aimed at short decks that run in seconds, where they used to rerun bench ``model`` and
bench ``duty`` at every corner. With the swallow counter's fault the deck counts 16 where 17 is due. With the output
driver's fault the buffer's duty falls to 44.98% at tt, 39.78% at ss and 47.42% at ff, so the row fails at tt and ss
(50.28 to 50.40% without it, runs of ``python3 scripts/run_local.py buffer_duty CORNER`` at commit f5e9ece).

Not measured yet
----------------

The oscillator's mismatch seeds were not run at the crossings of the corners, except bands 0 to 2 with ff devices at
0.735 V and 125 °C (bench ``calibration``), and of the crossings only ss_cold was repeated on the present ring
(``crossings.md``, and the pending item vco_linearity for the run on the present bias). The ring's drift is measured at the two window thresholds only,
and the model interpolates between them (``drift.md``). The waveforms behind the figures of the run at
b017e0b (lock, start-up from vctrl = 0, relock, the band steps and retunes) were not inspected beyond the benches'
own checks. The preset DAC's taps and the ring's drift are measured on the nominal part only, without the
fixed mismatch seeds (pending item continuous_lock_seeds).
