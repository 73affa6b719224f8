# vctrl preset DAC (`vpreset`)

`vpreset` drives vctrl to one of sixteen fractions of VDD while the logic holds `preset` high, so that a retune to a stored entry or a band step starts the loop at the point the calibration counts predict. Code k gives (0.300 + 0.025 k) VDD, and codes 4, 8 and 12 equal the low, mid and high taps of `vforce`. With `preset` low the string is switched off and only leakage reaches vctrl. The cell is a resistor string and a binary tree of single-transistor switches, 62 devices in all.

| Port | Direction | Meaning |
| --- | --- | --- |
| vctrl | inout | loop filter node |
| preset | in | connects the selected tap to vctrl while high |
| pcode3..pcode0 | in | tap code, pcode3 the MSB |
| vdd, vss | supply | |

## String

The string runs from a header PMOS at vdd to vss in 40 units of 20 Ω: 12 units below tap 0, one unit between neighbouring taps and 13 above tap 15. It draws 0.88 mA at tt while `preset` is high, and its Thevenin resistance is at most 10 units (200 Ω) at the middle taps. The header is an rvt device of 600 fins (13.5 Ω at tt), and the top resistor is 13.5 Ω short of 13 units to make up for it. We chose rvt because at full gate drive it is only 20 to 30% more resistive than slvt, while it leaks about 30 times less when off (0.9 against 29 nA a fin at ss, 125 °C). Every resistor is scaled by rspread and the header is not, so the taps move by up to 0.15 of a step over the corners.

## Switch tree

Codes 0 to 7 (0.300 to 0.475 VDD) pass through NMOS switches and codes 8 to 15 (0.500 to 0.675 VDD) through PMOS switches. Every switch therefore has at least half of VDD of gate drive, and no transmission gate is needed. Because the polarity flips between the halves, one true and one complement line per bit drives the switches of both halves. pcode0 selects at the leaves and pcode3 together with `preset` selects at the two devices on vctrl.

| Level | Select | Devices | NMOS half | PMOS half |
| --- | --- | --- | --- | --- |
| 0 (taps to pairs) | pcode0 | 16 | slvt, 120 fins | slvt, 200 fins |
| 1 (pairs to quads) | pcode1 | 8 | slvt, 160 fins | slvt, 280 fins |
| 2 (quads to halves) | pcode2, preset on the NMOS half | 4 | lvt, 240 fins | slvt, 400 fins |
| 3 (halves to vctrl) | pcode3 and preset | 2 | lvt, 320 fins | lvt, 560 fins |

We chose the tree over a one-hot decode for two reasons. A one-hot decode needs sixteen five-input AND functions of the code and `preset`, which is over a hundred devices, while the tree needs four inverters, three buffers and four two-input gates. The cell sits on vctrl in every transistor run of the loop, and the cost of those runs is device evaluation. Also, only two devices of the tree touch vctrl, and both can be held with their gate driven beyond cut-off (see Off state). The cost of the tree is four switches in series. The fins of each level grow by about the square root of two towards vctrl, which gives the least total width for a given path resistance, and the PMOS half is 1.75 times wider because it has less overdrive at tap 8 than the NMOS half at tap 7. The switches hold about 7,000 fins. This costs area but no simulation time, because a device is one evaluation whatever its fin count. The worst path (tap 7 at ss) is about 290 Ω of switches behind 240 Ω of string.

## Off state

With `preset` low the header is off, and the string and both halves of the tree settle at vss. On its own the NMOS device on vctrl (N24) would then sit at Vgs = 0 with vctrl across it, which at ss and 125 °C leaks 2 nA a fin in lvt. To avoid this, the NMOS level 2 is gated with `preset`, and a one-fin PMOS (N23) parks `half_low` at vdd. N24 then sees Vgs = −vctrl. The PMOS device on vctrl (N25) has `half_high` at vss behind it and sees Vsg = vctrl − VDD. Both are held beyond cut-off, which leaves tens of pA a fin.

The remaining supply current with `preset` low is leakage of the header and of the gated level-2 NMOS devices, which have VDD across them: 84 nA at tt and 1.8 µA at ss and 125 °C.

The leakage onto vctrl at ss and 125 °C is at most 13.6 nA, drawn out of vctrl at 5/7 VDD. Against the code-17 pump current at ss (82 µA) it shifts the static phase by 13.6 nA / 82 µA × 4 ns = 0.7 ps. At the middle of the range it is 0.25 nA.

## Settling onto the loop filter

The cell must bring vctrl to within 2 mV of the tap in 96 reference cycles (384 ns) from the farthest code, with the loop filter attached. The error on vctrl is the string and switch resistance divided against R1, decaying with (Rth + R1) C1. At ss (R1 4.8 kΩ, C1 24 pF, Rth 533 Ω) vctrl settles in 286 ns.

Note that the filter's C1 lags vctrl behind R1. At the end of the 96 cycles C1 is still 11.6 mV from the tap at ss, 3.1 mV at tt and 0.26 mV at ff. When `preset` falls, vctrl moves to the C1 voltage within R1·C2 (about 2 ns), so the loop restarts from there, which at ss is 0.7 of a tap step off. This lag is set by R1 C1 and not by the cell: even a source of zero resistance would leave 8.8 mV on C1 at ss.

## Testbench (`vpreset`)

`benches/vpreset.py` runs three decks on the merged netlist at the corner it is given. It runs as a command bench (`python3 scripts/run_local.py vpreset CORNER`), and the blocks script can call `measure_preset(env, folder)`, which returns the model's `preset` parameters with the figures below and the CPU seconds of the three runs. Code bits and `preset` come from the rails through 200 Ω × rspread.

1. Taps. Sixteen copies with `preset` high, each on its own supply. One DC sweep sets a probe current of −10, 0 and +10 µA into every vctrl, through a current-controlled source per copy. The open voltage is the 0 µA point and the resistance comes from the two others. The taps must rise with the code, or the run fails.
2. Settling. A copy of the cell and the loop filter for each of three runs: code 0 to 15, code 15 to 0, and the code of highest resistance from the farthest end. vctrl and C1 start at the measured tap of the start code, and `preset` rises at 10 ns from a 25 ps edge through two kit inverters. The run lasts 778 ns at a 0.5 ns maximum step. A 0.1 ns step gave the same settling times to 0.01 ns at ss, at five times the CPU.
3. Leakage. `preset` low, codes 0 and 15, each on its own supply, with vctrl held at 2/7, 1/2 and 5/7 VDD. The three points are one DC sweep of the held source, because at ff (−40 °C) an operating point of six separately held copies failed in every mode, while each copy alone solved.

| Figure | Meaning |
| --- | --- |
| tap_error_lsb | largest abs(tap / VDD − (0.300 + 0.025 k)) over the codes, in steps of 0.025 VDD |
| r_ohm | highest Thevenin resistance over the sixteen codes, string and switches together |
| settle_ns | from `preset` crossing VDD/2 to vctrl last entering ±2 mV of the target's measured tap, worst of the three runs |
| c1_error_mv | abs(C1 − tap) 384 ns after the `preset` edge, worst of the three runs |
| leak_na | largest leakage onto vctrl with `preset` low |
| off_supply_na | supply current with `preset` low |
| on_supply_ua | supply current with `preset` high, highest over the codes |

## Results

From the schematic, bench `vpreset` (`python3 scripts/run_local.py vpreset CORNER`) at commit 001df5d on the merged netlist, one corner at a time.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| tap 0, tap 15 (V) | 0.2100, 0.4726 | 0.1984, 0.4464 | 0.2211, 0.4975 |
| tap_error_lsb | 0.004 | 0.15 | 0.07 |
| r_ohm (code 7) | 400 | 533 | 297 |
| resistance of codes 0, 8, 15 (Ω) | 307, 396, 299 | 403, 531, 408 | 235, 290, 222 |
| settle_ns, code 0 to 15 | 191 | 286 | 121 |
| settle_ns, code 15 to 0 | 194 | 285 | 124 |
| settle_ns, code 15 to 7 | 166 | 248 | 104 |
| c1_error_mv | 3.1 | 11.6 | 0.26 |
| onto vctrl at 2/7, 1/2, 5/7 VDD (nA) | 0.01, −0.14, −0.62 | 3.0, −0.25, −13.6 | −0.02, −0.24, −0.96 |
| off_supply_na | 84 | 1843 | 12 |
| on_supply_ua | 875 | 689 | 1152 |
| ngspice CPU (s) | 6.5 | 6.7 | 11.0 |

A negative leakage is drawn out of vctrl. At ss the PMOS device on vctrl (N25) carries 13.2 nA of the 13.6 nA at 5/7 VDD. At tt and ff the NMOS device on vctrl (N24) dominates, where the drain leaks into the body with the gate 0.5 V below it (gate-induced drain leakage), 0.6 nA at tt and 0.96 nA at ff. This split comes from the two devices alone at the same bias, outside the bench.
