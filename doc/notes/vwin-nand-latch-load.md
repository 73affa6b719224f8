# vwin: NAND latch loading the comparator's output nodes

## What failed

An earlier cell held each result in a NAND set-reset latch driven directly by the StrongARM's two output nodes. Its offset came out at 9 mV.

## Cause

We put it down to the load. The output nodes regenerate into whatever load they see, and a NAND input's load depends on the state that the latch holds, because the Miller charge of its gate follows the output that the gate drives. The two output nodes were therefore loaded unequally during regeneration, by an amount that depended on the previous decision.

## Fix

Each output node drives one 1-fin inverter (set and reset), so both nodes carry the same load whatever the latch holds. The inverters' outputs are active high, so the latch behind them is built from two NOR2 gates. The 2-fin output inverter keeps the wire to the logic off the latch.
