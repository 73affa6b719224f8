# Charge pump, bias, buffer, filter and vctrl forcing

The pump side of the loop is five leaf cells. `bias` sets the sink gate voltage for a current proportional to VDD/R, `cp` copies it into binary source and sink arrays and steers them between vctrl and a dump node, `ugb` holds the dump node at vctrl, `lpf` is the loop filter and `vforce` clamps vctrl to a ladder tap while the loop is open. The unit current is 6 µA at tt, so code 17 gives about 100 µA.

The important point is that up and down currents are matched by a replica loop and not by mirror accuracy. In ASAP7 a unit source of 8 fins at 80 nm loses 5 to 6% between 0.33 V and 0.18 V of Vds and gains 4% towards 0.5 V. With plain mirrors the source and sink would be about 10% apart at each end of the vctrl range. The replica loop sets the PMOS gate so that a copy of the source and a copy of the sink agree at the present vctrl. Then only the sinks set the absolute current, and the up/down mismatch stays below 1% over the whole range at every corner.

## Bias (`bias`)

| Port | Direction | Meaning |
| --- | --- | --- |
| icp_ref | out | gate voltage of the pump's sink units |
| vdd, vss | supply | |

A divider of two 100 kΩ resistors gives vref = VDD/2. R3 (7.29 kΩ) runs from vdd to vset, and a master of 64 one-fin lvt NMOS copies (80 nm) pulls vset down. A five-transistor OTA (4 + 4 slvt pair devices, 2 + 2 lvt mirror devices, 50 kΩ tail resistor) drives the master's gate so that vset equals vref. The master current is therefore VDD/(2·R3), 48 µA at tt, and its gate voltage leaves the cell as icp_ref. The master runs at 0.75 µA a fin, the density of the sink units, so a unit carries 1/8 of the master current. Because R3 and the filter's R1 are the same kind of resistor, Icp·R1 follows VDD and ignores rspread. A 200 fF capacitor on icp_ref is the loop's dominant pole.

Earlier the OTA drove a PMOS pair that sourced 12 µA into a diode in `cp`. Each threshold offset in that chain (PMOS mirror of 2 + 2 devices, diode of 2 devices) moved Icp by 9 to 11% at tt, see the section Mismatch. With the OTA driving the master gate directly the PMOS copy is gone, and the master's own offset is averaged over 64 devices.

The bias cell has no zero-current state. The divider and the tail are resistors and always conduct, and with no master current vset sits at VDD, so the OTA pulls icp_ref high.

## Charge pump (`cp`)

| Port | Direction | Meaning |
| --- | --- | --- |
| up, upb, dn, dnb | in | detector outputs and their complements |
| cp_en | in | low steers every current to dump |
| icp[4:0] | in | bit k enables 2^k units of source and of sink |
| icp_ref | in | sink gate voltage from `bias` |
| vctrl | inout | loop filter node |
| dump | inout | held at vctrl by `ugb` |
| vdd, vss | supply | |

Each unit is two lvt devices of 4 fins at 80 nm for the source and two for the sink, repeated (32 of each for bit 4) so that their threshold offsets average. Fins do not help here, because every device carries the same 10 mV offset sigma whatever its size. A bit is enabled by connecting its source and sink gates to pbias and icp_ref through small transmission gates. A disabled bit has its gates pulled to the rails, so no series enable switch eats headroom. Every bit has its own pair of steering switches (2 fins a unit, scaled with the bit), so the switch drop is the same for every code and for the replica.

The steering gates are one CMOS gate per switch, each a single stage from the detector's complementary outputs:

| Switch | Gate | Conducts when |
| --- | --- | --- |
| source to vctrl | NAND(up, cp_en) | up and cp_en |
| source to dump | NOR(upb, not cp_en) | not (up and cp_en) |
| sink from vctrl | NOR(dnb, not cp_en) | dn and cp_en |
| sink from dump | NAND(dn, cp_en) | not (dn and cp_en) |

With 12 and 16 fin gates the switch gates move in about 8 ps, and the up and down paths line up within a few ps at tt. Sources and sinks never turn off, so their drains stay put and a 50 ps pulse moves only the switches.

The replica carries eight units' current (48 µA) as 32 two-fin source copies and 32 two-fin sink copies, joined through always-on switch copies at node rep. Its offsets would otherwise set the up/down match, because every unit is compared with it. An OTA (4 × 2 slvt fins per side, 40 kΩ tail resistor) compares rep with vctrl and drives pbias. A 2 pF capacitor on pbias sets the dominant pole, and 1 pF holds icp_ref against switching kickback. The settling after a vctrl step has not been rerun since the replica grew to eight units.

The replica loop alone has a zero-current state. With vctrl at 0 V the replica sink has no drain voltage, the amplifier's NMOS pair is off and pbias rests near VDD, so the sources deliver almost nothing and vctrl cannot rise (doc note "cp: no up current with vctrl at 0 V"). A start path removes it. N16 (8 slvt fins) against a 1 MΩ load raises `start` while vctrl is below about 0.12 V at tt (0.07 V at ss, 0.15 V at ff). While `start` is high, a 16-fin copy of the sink (two units) pulls 12 µA through a 16-fin PMOS that N36 closes as a diode onto pbias, so pbias sits at the gate voltage of two units at 12 µA and the pump delivers close to its normal current. Above the trip the path is off and draws only the 0.7 µA of the load.

The enable inverter that makes `enb` is 8 PMOS and 6 NMOS fins, because `enb` drives 64 fins of steering gates. In a transient of bias, cp (code 31) and ugb at tt, with cp_en stepped in 25 ps through 200 Ω, the `enb` edges are 10 ps falling and 8 ps rising (20 to 80%). With the earlier 1-fin inverter they were 48 and 56 ps.

## Unity-gain buffer (`ugb`)

| Port | Direction | Meaning |
| --- | --- | --- |
| in | in | vctrl |
| out | out | dump |
| vdd, vss | supply | |

The first stage is an slvt NMOS pair (4 × 4 fins, 80 nm) with a 15 kΩ tail resistor and an lvt PMOS mirror (4 × 6 fins, 80 nm). The slvt pair with a resistor tail still works at 0.19 V input at ss and at 0.21 V at ff. The output stage is an inverter of 96 slvt PMOS and 18 lvt NMOS fins, class AB, so it can source or sink the full code-31 current (up to 255 µA at ff). Compensation is a 100 fF Miller capacitor with a 2 kΩ nulling resistor. With vctrl at 0 V its pair is off and dump rests near 0 V, but this is not a trap, because dump only follows vctrl. The buffer wakes as soon as vctrl rises (dump within 5 mV of vctrl 12 ns after the first up edge at tt, 22 ns at ss and 7 ns at ff, bench `startup`). With the pump as its load, a 10 mV step on vctrl settled in about 5 ns at ff without overshoot in that transient. Its quiescent current is about 250 µA at tt, and this is most of the pump's power.

## Loop filter (`lpf`)

R1 = 4 kΩ in series with C1 = 20 pF from vctrl to vss, and C2 = 0.5 pF from vctrl to vss, each times its spread parameter. The inner node carries one cwire.

## vctrl forcing (`vforce`)

| Port | Direction | Meaning |
| --- | --- | --- |
| vctrl | inout | loop filter node |
| force_mid, force_lo, force_hi | in | connect vctrl to 0.5, 0.4 or 0.6 of VDD (active high, one at a time, pump disabled) |
| vdd, vss | supply | |

The ladder is 20, 5, 5 and 20 kΩ, which draws 14 µA at tt and leaves 12.5 kΩ behind the mid tap. Each tap reaches vctrl through an slvt transmission gate of 4 fins. The cell makes its own complements. With a 20 pF filter the time constant is about 0.26 µs at tt and 0.37 µs at ss.

## Testbench (`pump`)

`benches/pump.py` is a command bench that runs three decks at the corner it is given, on the merged netlist (each group of identical parallel devices as one device, as every run without a seed now does). Each pump copy is bias, cp, ugb and vforce (forces low) around a vctrl node held by a voltage source.

1. Six copies (codes 1, 17 and 31, up only and down only) see vctrl ramped from 2/7 to 5/7 of VDD over 3 µs. The currents and dump voltages are read at the ends and every 50 mV between them, and at VDD/2.
2. One copy at code 17 with vctrl at VDD/2 gets 50 ps up and dn pulses in step at 250 MHz. Each of up, upb, dn and dnb comes from a 25 ps edge through 200 Ω and two kit inverters. Net charge and supply current are averaged over the last two of four cycles.
3. One copy at code 17 with cp_en low and the filter attached starts at vctrl = 2/7 VDD, and force_mid rises at 10 ns. The run lasts 4 µs.

| Figure | Meaning |
| --- | --- |
| icp_ua_code1, icp_ua_code17, icp_ua_code31 | up current at vctrl = VDD/2 |
| idn_ua_code17 | down current at vctrl = VDD/2 |
| updn_mismatch_pct | worst abs(Iup − Idn) over their mean at code 17 over the range |
| compliance_ok | 1 when every up and down point at every code is within 10% of that code's mid-range up current |
| ugb_offset_mv | worst abs(dump − vctrl) over all six copies and the range |
| icp_r1_mv | code-17 current times R1 (4 kΩ × rspread) |
| power_uw | bias, cp, ugb and vforce at code 17 in the pulse run |
| net_charge_fc | net charge into vctrl per cycle in the pulse run |
| static_phase_ps_est | net charge divided by the code-17 current |
| vforce_mid_error_mv | abs(vctrl − VDD/2) at 4 µs |
| vforce_settle_ns | time from force_mid to the last moment vctrl is more than 2 mV from VDD/2 |

Every deck starts its operating point with gmin stepping, and the first run is a ramp rather than `.dc`, because a plain Newton start reports a singular matrix at -40 °C. The held vctrl source has 10 Ω in series in the pulse run, which stops trapezoidal ringing in its current.

## Start-up testbench (`startup`)

`benches/startup.py` builds refbuf, pfd, bias, cp (code 16), ugb, lpf and vforce (every force line low) with vctrl and the filter's inner node preset to 0 V and cp_en high from t = 0. The reference runs at 250 MHz through 200 Ω into refbuf, and fb is held low through 200 Ω, so the detector asserts up from the first reference edge on. The run lasts 250 ns. Its measurement is also importable (`startup.measure(env, folder)`).

| Figure | Meaning |
| --- | --- |
| startup_rise_ns | time for vctrl to pass 2/7 VDD, the bottom of the compliance range |
| startup_ok | 1 when that happens within 200 ns |
| vctrl_200ns_mv | vctrl at 200 ns |

The 200 ns bound comes from the filter. At half the code-16 current, C1 and C2 reach 2/7 VDD in 85 ns at tt and 125 ns at ss with the capacitors 20% high. The deck needs `.option rshunt=1e12`, because at ff (−40 °C) the operating point with vctrl at 0 V fails in every mode without it.

The bench and the model bench run the deck on the merged netlist at a 100 ps maximum step. The figures below come from the full netlist at 10 ps. On the working tree on top of bc36e0e at ss, with the three runs side by side on a loaded machine, the full netlist at 10 ps gave startup_rise_ns 3.5295 and vctrl_200ns_mv 625.402 in 287 CPU s, the merged one at 10 ps the same to those digits in 141 s, and the merged one at 100 ps 3.5298 and 625.402 in 26 s. At ff the merged deck gave 2.1095 ns at 10 ps and 2.1097 ns at 100 ps. vctrl moves over tens of nanoseconds, and the reference edges get their own points at any step.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| startup_rise_ns | 2.70 | 3.55 | 2.08 |
| startup_ok | 1 | 1 | 1 |
| vctrl_200ns_mv | 683 | 625 | 731 |
| ngspice CPU (s) | 67 | 66 | 70 |

Without the start path the same bench gave startup_ok = 0 at all three corners, with vctrl at 0.5, 7.8 and 0.5 mV at 200 ns.

## Mismatch

Every device carries a 10 mV sigma threshold offset (`delvtrand`) whatever its size, so only repeated devices average. The table gives the change of the code-16 down current (Icp) and of Iup/Idn when one device is raised by 10 mV, from DC operating points of bias, cp and ugb with vctrl held at VDD/2 (`scripts/pump_seeds.py`, corner tt unless marked). The group sigma is the single-device figure times the square root of the group's count.

| Device group | Copies | Icp, one device | Iup/Idn, one device | Group sigma |
| --- | --- | --- | --- | --- |
| old bias PMOS mirror (N5, N6) | 2 + 2 | ±8.5 to 9.0% | | 17.5% (Icp) |
| old master diode in cp | 2 | −11.1% | | 15.7% (Icp) |
| old replica source / sink | 2 / 2 | | −8.6% / +12.2% | 21% (up/down) |
| old unit sink, bit 4 | 16 | +1.5% | −1.5% | 6.1% |
| new bias OTA pair, each side | 4 | ±0.85% | | 2.4% (Icp) |
| new bias OTA mirror, each side | 2 | ±1.2% | | 2.3% (Icp) |
| new master | 64 | | | see seeds |
| new replica source / sink | 32 / 32 | | | see seeds |
| new unit source / sink, bit 4 | 32 / 32 | | | see seeds |

The unity-gain buffer and the replica amplifier move neither figure by more than 0.2% a device.

The seeded figures come from `scripts/pump_seeds.py` on the schematic netlist: `code_currents` (DC, codes 0, 1, 2, 4, 8 and 16 with up only and down only, other codes by the sum rule, which matches direct runs of codes 3, 15, 17 and 31 within 0.001% at tt, ss and ff) and `zero_charge` (refbuf, pfd, bias, cp, ugb, lpf and vforce at 250 MHz, fb offsets of −40, 0 and +40 ps for two cycles each, the zero of net filter charge interpolated, and the spur from the 250 MHz ripple there with Kvco = 3.1 GHz/V). The zero-charge offset is fb minus ref at the detector inputs, positive when fb lags, at the loop's preset code (16 at tt, 17 at ss, 15 at ff) and vctrl = VDD/2.

Seeds 1 to 10 at tt (run `pump_seeds`, tt, schematic netlist after the redesign). Icp is the code-16 down current and the up/down figure is Iup/Idn − 1 at code 16.

| Seed | Icp (µA) | Iup/Idn − 1 (%) | zero-charge offset (ps) | spur (dBc) |
| --- | --- | --- | --- | --- |
| 1 | 89.0 | +0.6 | -1.6 | -65.3 |
| 2 | 96.0 | -4.5 | +4.4 | -64.1 |
| 3 | 85.2 | +10.5 | -8.8 | -69.1 |
| 4 | 98.7 | +3.9 | -9.7 | -68.0 |
| 5 | 106.4 | -4.1 | +0.2 | -63.5 |
| 6 | 105.9 | +9.6 | -2.8 | -65.7 |
| 7 | 93.8 | +1.2 | +0.7 | -64.5 |
| 8 | 80.4 | +0.9 | +0.5 | -66.6 |
| 9 | 100.7 | +2.2 | +3.3 | -63.9 |
| 10 | 89.7 | +5.8 | -2.4 | -66.9 |

| Figure (tt, 10 seeds) | Value |
| --- | --- |
| Icp mean, sigma, worst | 94.6 µA, 9.1%, −15.0% |
| Icp sigma at code 8 and 31 | 9.0%, 8.1% |
| Iup/Idn − 1 sigma, worst | 5.0%, +10.5% |
| zero-charge offset sigma, worst | 4.6 ps, −9.7 ps |
| spur, worst | −63.5 dBc |

Seeds 1 to 10 at ss (run `pump_seeds`, ss, code 17 for the zero-charge offset, schematic netlist after the redesign).

| Seed | Icp (µA) | Iup/Idn − 1 (%) | zero-charge offset (ps) | spur (dBc) |
| --- | --- | --- | --- | --- |
| 1 | 72.6 | +0.4 | +0.8 | -59.6 |
| 2 | 77.6 | -3.7 | +6.6 | -58.9 |
| 3 | 70.1 | +8.5 | -8.3 | -64.0 |
| 4 | 79.1 | +3.0 | -10.3 | -63.8 |
| 5 | 85.0 | -3.3 | +1.8 | -58.4 |
| 6 | 85.0 | +7.8 | -1.2 | -59.1 |
| 7 | 75.9 | +1.0 | +1.9 | -59.4 |
| 8 | 66.6 | +0.7 | +3.4 | -60.5 |
| 9 | 80.8 | +1.4 | +4.1 | -58.9 |
| 10 | 73.1 | +4.7 | -0.6 | -60.1 |

At ss the code-16 Icp has a mean of 76.6 µA, a sigma of 8.0% and a worst seed at -13.0%. Iup/Idn − 1 has a sigma of 4.1% (worst +8.5%), the zero-charge offset a sigma of 5.3 ps (worst -10.3 ps), and the worst spur is -58.4 dBc.

Seeds 1 to 10 at ff (run `pump_seeds`, ff, code 15 for the zero-charge offset, schematic netlist after the redesign).

| Seed | Icp (µA) | Iup/Idn − 1 (%) | zero-charge offset (ps) | spur (dBc) |
| --- | --- | --- | --- | --- |
| 1 | 115.9 | +0.6 | +7.5 | -71.4 |
| 2 | 125.1 | -5.4 | +2.4 | -74.4 |
| 3 | 109.5 | +12.3 | -5.3 | -72.8 |
| 4 | 129.7 | +4.8 | -4.9 | -74.9 |
| 5 | 139.9 | -4.9 | -3.3 | -72.6 |
| 6 | 138.5 | +11.4 | +1.0 | -73.3 |
| 7 | 122.6 | +1.3 | -0.1 | -74.3 |
| 8 | 102.5 | +1.0 | +11.5 | -73.1 |
| 9 | 132.0 | +3.2 | -0.9 | -76.6 |
| 10 | 116.6 | +6.8 | -4.9 | -74.0 |

At ff the code-16 Icp has a mean of 123.2 µA, a sigma of 9.9% and a worst seed at -16.8%. Iup/Idn − 1 has a sigma of 6.0% (worst +12.3%), the zero-charge offset a sigma of 5.6 ps (worst +11.5 ps), and the worst spur is -71.4 dBc.

The Icp spread is 8 to 10% over ten seeds at the three corners, above the 7% aimed for. The device table predicts about 6%, and ten seeds give a sigma only to about ±25%. With the nominal bandwidth of 10.5 to 12.7 MHz, a part 27% low or high (three sigma of 9%) would reach 7.7 or 16.1 MHz, just outside 8 to 16 MHz, so the bandwidth rows hold over the fixed seeds but not yet at three sigma. Halving the spread again needs about twice the unit copies, which costs CPU in every loop deck. The static phase error is well inside ±30 ps at every seed, because the reset overlap is short (60 to 100 ps) and the up/down spread is now 4 to 6%.

## Results

From the schematic after the mismatch redesign, bench `pump` (scripts/run_local.py pump at each corner). On the merged netlist (working tree on top of bc36e0e) the bench gave every ss figure below again to the printed digits, in 94 CPU s on a loaded machine.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| icp_ua_code1 | 6.02 | 5.11 | 7.87 |
| icp_ua_code17 | 102.2 | 82.3 | 133.9 |
| icp_ua_code31 | 186.4 | 149.9 | 244.1 |
| updn_mismatch_pct | 0.18 | 0.72 | 0.07 |
| compliance_ok | 1 | 1 | 1 |
| ugb_offset_mv | 2.1 | 3.3 | 1.6 |
| icp_r1_mv | 409 | 395 | 428 |
| power_uw | 349 | 267 | 494 |
| net_charge_fc | 0.024 | 0.078 | −0.026 |
| static_phase_ps_est | 0.24 | 0.94 | −0.19 |
| vforce_mid_error_mv | 0.002 | 0.06 | 0.001 |
| vforce_settle_ns | 1476 | 2134 | 946 |

The power rose by about 43 µW at tt over the earlier circuit, from the 48 µA master and the 48 µA replica. The bias and pump cells now hold 76 and 285 devices (10 and 167 before), so a loop deck carries about 180 more devices.

Icp·R1 divided by VDD is 0.584 at tt, 0.594 at ss and 0.583 at ff, so the product tracks the supply and not the resistor spread.

The same bench was run on these cells at the four crossings of the specification's ranges (Corner crossings, section Charge pump). Every code stays compliant there, and the static phase estimate stays within ±1.4 ps. The buffer offset reaches 7.6 mV at ss devices with 0.665 V, 125 °C and the passives 20% low, where the sources run 1.5 times their ss current, against the 5 mV aimed for.

## Limits and open points

- vforce settles to 2 mV in 1.5 µs at tt and 2.1 µs at ss, slower than the 1 µs aimed for. Faster settling needs a lower ladder resistance and more than the present 14 µA.
- The buffer's class-AB output draws about 250 µA at tt and up to 390 µA at ff, most of power_uw.
- At ss the code-1 up and down currents differ by 3.4% (5.04 and 4.87 µA at mid-range), because the leakage of the 30 disabled units no longer cancels. Code 17 stays within 0.7%.
- The static phase figure covers the pump alone. Detector skew and the buffer offset in lock come on top of it.
- With mismatch, the Icp sigma over seeds 1 to 10 is 9.1% at tt, 8.0% at ss and 9.9% at ff, above the 7% aimed for (section Mismatch).
- The buffer offset misses 5 mV at the crossing with ss devices and passives 20% low (7.6 mV).
