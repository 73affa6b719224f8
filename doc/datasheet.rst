awake-tile datasheet
====================

awake-tile is an integer-N charge-pump PLL for one compute tile. It multiplies a 250 MHz reference by N = 2M + S
(10 to 20) through a pulse-swallow divider on transistors, so the tile clock runs from 2.5 to 5.0 GHz in 250 MHz
steps. The oscillator is a three-stage current-starved ring with a 16-band switched-capacitor bank, the pump steers
a binary-weighted current (code 1 to 31 of a 6 µA unit) between the filter and a dump node held by a unity-gain
buffer, and the filter is a second-order passive network (4 kΩ, 20 pF, 0.5 pF).

Every figure below comes from the transistor schematics in ngspice on the ASAP7 models, with ideal resistors and
capacitors spread by the corner and estimated wire loads. Nothing is extracted, because nothing is drawn. No figure
comes from the real-number model, which is not built yet. Each figure names its bench and run.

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

Figures from the sign-off run ``signoff run signoff/pll.toml`` (benches ``vco`` and ``loop``) in CI on a clean
clone. Two such runs of the final benches gave the same figures, and only their CPU times differ with the load on
the machine. Rows that no bench measures yet are listed as pending, with the reason in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench and run
   * - band_low (GHz)
     - at most 2.5
     - 1.489
     - 1.087
     - 2.201
     - vco
   * - band_high (GHz)
     - at least 5.0
     - 8.932
     - 7.844
     - 10.275
     - vco
   * - band_overlap, worst pair (%)
     - at least 8
     - 13.35
     - 9.83
     - 16.16
     - vco
   * - lock_tt and lock
     - locked = 1
     - 1
     - 1
     - 1
     - loop, both runs
   * - spur (dBc)
     - at most −32
     - −74.79
     - −67.47
     - −92.91
     - loop, settling run
   * - static_phase (ps)
     - −30 to 30
     - −1.25
     - +1.82
     - −2.22
     - loop, settling run
   * - power (mW)
     - at most 20, tt
     - 0.819
     - (0.660)
     - (1.101)
     - loop, ten-cycle run
   * - duty_low, duty_high
     - 45 to 55%
     - pending
     - pending
     - pending
     - duty bench not built
   * - relock, bandwidth, phase_margin
     - see limits
     - pending
     - pending
     - pending
     - model not built
   * - jitter
     - at most 4 ps
     - pending
     - pending
     - pending
     - noise budget not built
   * - agree_phase, agree_frequency
     - at most 20%
     - pending
     - pending
     - pending
     - model not built
   * - logic_bench, logic_reset, logic_setup, logic_hold, logic_route
     - see limits
     - pending
     - 
     - 
     - logic not built

Power is judged at tt only; the ss and ff values are given for reference.

Oscillator bands
----------------

Bench ``vco`` sweeps every band from 2/7 to 5/7 of VDD (the pump's compliance range) every 25 mV on the transistor
schematic. The band code c switches in the 15 − c thermometer elements, so band 0 is the slowest. Overlap is
(top of the lower band − bottom of the upper band) / bottom of the upper band.

.. list-table::
   :header-rows: 1

   * - Figure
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
     - 7.844
     - 10.275
     - 7.545
   * - adjacent overlap, 15 pairs (%)
     - 13.35 to 16.07
     - 9.83 to 12.13
     - 16.16 to 20.29
     - 10.04 to 12.49
   * - local gain over the band's secant
     - 0.91 to 1.03
     - 0.93 to 1.02
     - 0.91 to 1.03
     - 0.94 to 1.02
   * - local gain over frequency (1/V)
     - 0.70 to 0.85
     - 0.64 to 0.84
     - 0.70 to 0.85
     - 0.64 to 0.83
   * - band for 4.0 GHz, vctrl there (V)
     - 8, 0.368
     - 10, 0.341
     - 5, 0.362
     - 10, 0.362

The local gain is the slope every 25 mV printed by the bench, divided by the band's secant over the whole range
or by the frequency at that point. The band and vctrl for 4.0 GHz are the loop bench's presets at that corner.

The tuning curves at tt are in ``vco_tuning_tt.png``, drawn by ``scripts/plot_vco.py`` from the bench's
``vco_table.csv``.

The closed loop
---------------

Bench ``loop`` presets the band, the lock voltage and the pump code from the corner's own oscillator, then runs the
settling run (detector, pump, buffer, bias, filter and forcing switches on transistors, with the oscillator and
divider fitted to that corner's oscillator sweep) and the ten-cycle run (every cell on transistors, with the
clock-tree stub). The two runs and the lock criteria are described in ``loop.md``.

.. list-table::
   :header-rows: 1

   * - Figure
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
   * - local Kvco at the lock voltage (GHz/V)
     - presets
     - 3.158
     - 3.128
     - 3.152
     - 3.081
   * - locked
     - both
     - 1
     - 1
     - 1
     - 1
   * - static_phase_ps
     - settling
     - −1.25
     - +1.82
     - −2.22
     - +3.25
   * - spur_dbc
     - settling
     - −74.79
     - −67.47
     - −92.91
     - −67.35
   * - settle_phase_ns (200 ps error to within 10 ps)
     - settling
     - 132
     - 128
     - 112
     - 132
   * - settle_freq_ns (N 16 to 17, to 0.1%)
     - settling
     - 196
     - 240
     - 144
     - 244
   * - oscillator edges in each fb period
     - ten-cycle
     - 16 (9 of 9)
     - 16 (9 of 9)
     - 16 (9 of 9)
     - 16 (9 of 9)
   * - cycles with the right correction sign
     - ten-cycle
     - 9 of 9
     - 9 of 9
     - 3 of 3
     - 9 of 9
   * - power_mw
     - ten-cycle
     - 0.819
     - 0.660
     - 1.101
     - 0.679
   * - CPU time, settling run / ten-cycle run (s)
     - 
     - 787 / 460
     - 783 / 473
     - 799 / 465
     - 761 / 460

The ten-cycle run judges only cycles whose phase error exceeds 5 ps, which at ff leaves three, because the loop
there pulls the 20 ps start in within three cycles.

The lock transient at tt is in ``lock_transient_tt.png``, drawn by ``scripts/plot_lock.py`` from the settling run of
the same sign-off run.

The whole loop on transistors
-----------------------------

``make loop CORNER=tt`` runs every cell on transistors, from the preset band 8, vctrl 0.368 V and pump code 16, with
the reference placed 100 ps ahead of the divider's own fb edge, for 64 reference cycles (263 ns). It ran once,
outside CI, and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - locked (last 20 cycles within 100 ps and 0.1%)
     - 1
   * - output frequency (oscillator, last 20 cycles)
     - 3.99998 GHz
   * - static phase error (mean fb − ref, last 20 cycles)
     - +0.21 ps
   * - reference spur (from vctrl ripple, last 16 cycles)
     - −89.3 dBc
   * - supply power (last 20 cycles)
     - 0.820 mW
   * - CPU time
     - 2692 s for 263 ns, 10.2 s a simulated ns (one thread)

Blocks
------

Each block has its own bench, run with ``make sim BENCH=NAME CORNER=C`` outside signoff. These benches are not in
the sign-off configuration, so CI does not run them. Their figures, from the schematic:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - pfd
     - reset pulse width (ps)
     - 76.1
     - 100.1
     - 61.2
   * - pfd
     - reset delay, 40 to 80 ps wanted (ps)
     - 53.3
     - 69.9
     - 43.0
   * - pfd
     - up/dn width mismatch at zero offset (ps)
     - 0.045
     - −0.020
     - 0.072
   * - pump
     - pump current at code 17 (µA)
     - 103.3
     - 81.8
     - 136.1
   * - pump
     - up/down mismatch over the vctrl range, code 17 (%)
     - 0.19
     - 0.70
     - 0.07
   * - pump
     - Icp·R1 at code 17 (mV)
     - 413.3
     - 392.7
     - 435.5
   * - pump
     - buffer offset, worst over the range (mV)
     - 2.15
     - 3.30
     - 1.60
   * - divider
     - wrong fb periods, N = 10 to 20 at 2.5, 5.0 and 7.0 GHz
     - 0
     - 0
     - 0
   * - divider
     - highest input that divides right, of 8.5 and 10 GHz steps (GHz)
     - 10
     - 10
     - 10
   * - outbuf
     - duty cycle at the stub end, 5.0 GHz (%)
     - 50.15
     - 49.96
     - 50.29
   * - outbuf
     - runt pulses while oe toggles at 16 phases
     - 0
     - 0
     - 0

The divider's tt and ss figures come from an earlier version of its bench (5 ps maximum step, three periods a
case). The block documents (``pfd.md``, ``pump.md``, ``divider.md``, ``outbuf.md``) give every figure of these
benches and the runs at the crossings.

Doubled wire loads
------------------

Doubling every wire load at the slow corner (ss_wire2 against ss, same sign-off run) moves the margins as follows.
The top band falls from 7.844 to 7.545 GHz (margin over 5.0 GHz from 57% to 51%), the worst overlap rises from 9.83
to 10.04% (the bands shift together), and the lowest band stays at 1.09 GHz. The static phase error moves from
+1.82 to +3.25 ps (margin to 30 ps from 28.2 to 26.8 ps), the spur from −67.47 to −67.35 dBc, and the relock from
240 to 244 ns. The loop stays locked, and the power rises from 0.660 to 0.679 mW. The rows that come with the model,
the duty bench and the noise budget have no ss_wire2 figure yet.

Not measured yet
----------------

Bandwidth, phase margin, relock time and the agreement with transistors come with the real-number model, and
jitter with the noise budget, which will be an estimate from simulated sensitivities and device noise. The duty
cycle over fixed mismatch seeds comes with the duty bench. The logic, its bench and its flow come with the RTL. The
block benches have not been run at every crossing of the corners yet.
