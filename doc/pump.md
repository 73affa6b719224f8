# Charge pump, bias, buffer, filter and vctrl forcing

The pump side of the loop is five leaf cells. `bias` makes a 12 µA reference that is proportional to VDD/R, `cp` copies it into binary source and sink arrays and steers them between vctrl and a dump node, `ugb` holds the dump node at vctrl, `lpf` is the loop filter and `vforce` clamps vctrl to a ladder tap while the loop is open. The unit current is 6 µA at tt, so code 17 gives about 100 µA.

The important point is that up and down currents are matched by a replica loop and not by mirror accuracy. In ASAP7 a unit source of 8 fins at 80 nm loses 5 to 6% between 0.33 V and 0.18 V of Vds and gains 4% towards 0.5 V. With plain mirrors the source and sink would be about 10% apart at each end of the vctrl range. The replica loop sets the PMOS gate so that a copy of the source and a copy of the sink agree at the present vctrl. Then only the sinks set the absolute current, and the up/down mismatch stays below 1% over the whole range at every corner.

## Bias (`bias`)

| Port | Direction | Meaning |
| --- | --- | --- |
| icp_ref | out | 12 µA sourced into the pump's master diode |
| vdd, vss | supply | |

A divider of two 100 kΩ resistors gives vref = VDD/2. A five-transistor OTA (slvt pair, lvt mirror, 50 kΩ tail resistor) drives the gate of a PMOS pair, N5 and N6, and forces the top of R3 (29.17 kΩ) to vref. The current is therefore VDD/(2·R3), 12 µA at tt, and N6 sends a copy of it out of icp_ref. Because R3 and the filter's R1 are the same kind of resistor, Icp·R1 follows VDD and ignores rspread. A 200 fF capacitor on the PMOS gate is the loop's dominant pole.

The bias cell itself has no zero-current state. The divider and the tail are resistors and always conduct, and with vset at 0 V the OTA pulls the PMOS gate low. In a separate transient with bias, cp and ugb (not part of the bench), a 1 µs supply ramp at ss and at ff brought the pump current up to its DC value.

## Charge pump (`cp`)

| Port | Direction | Meaning |
| --- | --- | --- |
| up, upb, dn, dnb | in | detector outputs and their complements |
| cp_en | in | low steers every current to dump |
| icp[4:0] | in | bit k enables 2^k units of source and of sink |
| icp_ref | in | reference current from `bias` (master diode inside) |
| vctrl | inout | loop filter node |
| dump | inout | held at vctrl by `ugb` |
| vdd, vss | supply | |

Each unit is one lvt device of 8 fins at 80 nm, repeated (16 instances for bit 4) so that their threshold offsets average. A bit is enabled by connecting its source and sink gates to pbias and nbias through small transmission gates. A disabled bit has its gates pulled to the rails, so no series enable switch eats headroom. Every bit has its own pair of steering switches (2 fins a unit, scaled with the bit), so the switch drop is the same for every code and for the replica.

The steering gates are one CMOS gate per switch, each a single stage from the detector's complementary outputs:

| Switch | Gate | Conducts when |
| --- | --- | --- |
| source to vctrl | NAND(up, cp_en) | up and cp_en |
| source to dump | NOR(upb, not cp_en) | not (up and cp_en) |
| sink from vctrl | NOR(dnb, not cp_en) | dn and cp_en |
| sink from dump | NAND(dn, cp_en) | not (dn and cp_en) |

With 12 and 16 fin gates the switch gates move in about 8 ps, and the up and down paths line up within a few ps at tt. Sources and sinks never turn off, so their drains stay put and a 50 ps pulse moves only the switches.

The replica is two unit sources and two unit sinks joined through always-on switch copies at node rep. An OTA (4 × 2 slvt fins per side, 40 kΩ tail resistor) compares rep with vctrl and drives pbias. A 2 pF capacitor on pbias sets the dominant pole, and 1 pF holds nbias against switching kickback. In the same separate transient, the currents settled within about 20 ns after a 0.3 V vctrl step in 1 ns.

The replica loop alone has a zero-current state. With vctrl at 0 V the replica sink has no drain voltage, the amplifier's NMOS pair is off and pbias rests near VDD, so the sources deliver almost nothing and vctrl cannot rise (doc note "cp: no up current with vctrl at 0 V"). A start path removes it. N16 (8 slvt fins) against a 1 MΩ load raises `start` while vctrl is below about 0.12 V at tt (0.07 V at ss, 0.15 V at ff). While `start` is high, a two-unit mirror of the master pulls 12 µA through a two-unit PMOS that N36 closes as a diode onto pbias, so pbias sits at the gate voltage of two units at 12 µA and the pump delivers close to its normal current. Above the trip the path is off and draws only the 0.7 µA of the load.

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

`benches/pump.py` is a command bench that runs three decks at the corner it is given. Each pump copy is bias, cp, ugb and vforce (forces low) around a vctrl node held by a voltage source.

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

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| startup_rise_ns | 2.70 | 3.55 | 2.08 |
| startup_ok | 1 | 1 | 1 |
| vctrl_200ns_mv | 683 | 625 | 731 |
| ngspice CPU (s) | 67 | 66 | 70 |

Without the start path the same bench gave startup_ok = 0 at all three corners, with vctrl at 0.5, 7.8 and 0.5 mV at 200 ns.

## Results

From the schematic with the start path, bench `pump`, each column one corner. The tt, ss and ff columns were rerun after the start path and the larger enable inverter were added, and every figure matched the earlier run of the same bench within its last digit, except power_uw (+0.5 µW at tt) and the net charge, which moved by under 0.01 fC. The ss_wire2 column is from the earlier run.

| Figure | tt | ss | ff | ss_wire2 |
| --- | --- | --- | --- | --- |
| icp_ua_code1 | 6.08 | 5.08 | 8.00 | 5.08 |
| icp_ua_code17 | 103.3 | 81.8 | 136.1 | 81.8 |
| icp_ua_code31 | 188.4 | 149.0 | 248.2 | 149.0 |
| updn_mismatch_pct | 0.19 | 0.70 | 0.07 | 0.70 |
| compliance_ok | 1 | 1 | 1 | 1 |
| code 17 current at the range ends, % of mid | −5.4, +1.9 | −6.5, +2.1 | −5.2, +1.9 | −6.5, +2.1 |
| ugb_offset_mv | 2.1 | 3.3 | 1.6 | 3.3 |
| icp_r1_mv | 413 | 393 | 435 | 393 |
| power_uw | 306 | 234 | 437 | 234 |
| net_charge_fc | 0.025 | 0.076 | −0.024 | 0.086 |
| static_phase_ps_est | 0.24 | 0.93 | −0.17 | 1.05 |
| vforce_mid_error_mv | 0.002 | 0.06 | 0.001 | 0.06 |
| vforce_settle_ns | 1476 | 2134 | 946 | 2134 |

Icp·R1 divided by VDD is 0.590 at tt, 0.591 at ss and 0.592 at ff, so the product tracks the supply and not the resistor spread.

The same bench was also run once outside signoff, with private corner headers, at three crossings of the specification's ranges: ss at −40 °C and 0.665 V with rspread 0.8, ff at 125 °C and 0.665 V with rspread 1.2, and ss at −40 °C and 0.735 V with rspread 1.2. Every figure stayed within its target there. The worst were ugb_offset_mv = 3.8 and static_phase_ps_est = 1.4 (ss, −40 °C, 0.665 V), and icp_r1_mv ranged from 380 to 433.

## Limits and open points

- vforce settles to 2 mV in 1.5 µs at tt and 2.1 µs at ss, slower than the 1 µs aimed for. Faster settling needs a lower ladder resistance and more than the present 14 µA.
- The buffer's class-AB output draws about 250 µA at tt and up to 390 µA at ff, most of power_uw.
- At ss the code-1 up and down currents differ by 3.4% (5.04 and 4.87 µA at mid-range), because the leakage of the 30 disabled units no longer cancels. Code 17 stays within 0.7%.
- The static phase figure covers the pump alone. Detector skew and the buffer offset in lock come on top of it.
- The pump has not been run with device mismatch (`delvtrand`). The unit devices and the amplifier pairs are repeated instances for that reason, but the effect of a 10 mV offset per device on the static phase error has not been measured.
