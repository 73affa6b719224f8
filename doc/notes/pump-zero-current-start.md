# cp: no up current with vctrl at 0 V

## What was seen

Bench `startup` (refbuf, pfd, bias, cp at code 16, ugb, lpf and vforce, vctrl and the filter's inner node preset to 0 V, cp_en high, fb held low so up is asserted from the first reference edge) on the landed schematic:

| Corner | startup_rise_ns | startup_ok | vctrl at 200 ns (mV) | pbias at 5 ns (V) |
| --- | --- | --- | --- | --- |
| tt | never | 0 | 0.53 | 0.647 |
| ss | never | 0 | 7.8 | 0.635 |
| ff | never | 0 | 0.54 | 0.603 |

The up switch was on for the whole run, but the sources delivered almost nothing, so vctrl never left the ground rail. Every other deck in the project presets vctrl inside the compliance range, so none of them saw this.

## Cause

The replica loop sets pbias so that the replica source and sink carry the same current with rep equal to vctrl. With vctrl at 0 V the replica sink has no drain voltage and carries no current, so a working loop would set the source current to zero as well. The loop is not even working there: the amplifier's NMOS pair has its gates at 0 V, its 40 kΩ tail carries a few nA, and pbias rests near VDD. The state holds itself, because vctrl can only rise through the up current that the replica has shut off. The trap is a few tens of mV wide (20 µA at 20 mV and 54 µA at 50 mV at tt, code 16).

The buffer has the same kind of input pair and also sits idle at vctrl = 0 V, but it is not part of the trap. Dump only follows vctrl, and the buffer wakes by itself as soon as vctrl rises (dump is within 5 mV of vctrl 12 ns after the first up edge at tt, 22 ns at ss and 7 ns at ff).

## Fix

We added a start path to `cp`. A detector (N16, 8 slvt fins, against a 1 MΩ load R2) raises `start` while vctrl is below about 0.12 V at tt (0.07 V at ss, 0.15 V at ff, all below the compliance range). While `start` is high, N19 and a two-unit mirror of the master (N18) pull 12 µA through a two-unit PMOS (N17), and N36 closes N17 as a diode onto pbias. That puts pbias at the gate voltage of two unit sources carrying 12 µA, which is nearly the level the replica loop itself settles at, so the pump delivers close to its normal current from vctrl = 0 V. Above the trip, `start` falls to a few mV, N36 and N19 are off, the path draws no current apart from 0.7 µA in R2, and the replica loop is unchanged.

After the fix the same bench gives:

| Corner | startup_rise_ns | startup_ok | vctrl at 200 ns (mV) | pbias at 5 ns (V) |
| --- | --- | --- | --- | --- |
| tt | 2.70 | 1 | 683 | 0.389 |
| ss | 3.55 | 1 | 625 | 0.403 |
| ff | 2.08 | 1 | 731 | 0.395 |

vctrl passes 2/7 VDD within about 2 ns of the first up edge, because the pump current through R1 alone lifts vctrl by about 0.4 V. The pump bench figures did not move (see the pump document, section Results).
