# Pump: fewer fins per unit ran out of headroom

## What was seen

To average threshold offsets, the pump units were split into repeated copies, and the first tries also raised the current density to lower gm/I. With source units of 2 × 1 fin (3 µA a fin), bench `pump` at ss gave up currents 16% below the down currents at vctrl = 5/7 VDD (69.9 against 83.0 µA at code 17). With 2 × 2 fins (1.5 µA a fin) the gap shrank to 4.99%, just inside the 5% limit. With sink units of 2 × 2 fins, the code-1 down current at 2/7 VDD was 11.3% below the mid-range up current at ss, so compliance_ok was 0.

## Cause

The replica amplifier has an NMOS input pair with a resistor tail, so pbias cannot go much below the tail voltage, about 0.3 V when vctrl is near the top of the range. A denser PMOS needs more gate drive at low Vsd than that allows. On the sink side, a denser NMOS loses more current at low Vds, and at code 1 the leakage of the disabled units adds to the loss.

## Fix

The units keep the original density of 8 fins a unit (0.75 µA a fin), split as 2 copies of 4 fins. The replica and the master use 2-fin and 1-fin copies at the same density, so averaging comes from the instance count alone.
