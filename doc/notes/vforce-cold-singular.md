# vforce: singular matrix in the cold DC sweep

## What failed

The pump bench at ff stopped in its DC sweep with "singular matrix: check node n.xvfu1.n21#t" (an internal node of a transmission gate device). ngspice went on to converge by gmin stepping, but the run is read as failed, as it should be. The same warning came from vforce alone at ff, with vctrl held at 0.3 V.

## Cause

With every force input low, each transmission gate is held off with no DC path to its internal nodes except leakage. At -40 °C that leakage is so small that the plain Newton start of the operating point has no usable pivot there.

## Fix

The transmission gates are now slvt. That removed the warning from vforce alone, and their leakage stays small (1.3 nA into vctrl at 0.475 V at ss, against 0.2 nA for lvt). The full bench with six pump copies still warned, first at the inverter outputs (force_hi_b) and later at other off devices, so two changes were made in the bench:

- Every deck sets `.option noopiter`, so that the operating point starts with gmin stepping. A transient's operating point then converges without the warning.
- The DC sweep is replaced by a slow vctrl ramp in a transient (0.3 V in 3 µs), because `.dc` retries the plain Newton start at its first point whatever the options say. The ramp agrees with single operating points at ff to 0.02% in current and 0.03 mV in dump voltage.

The circuit is unchanged by either. We also tried a 100 MΩ shunt on every node (`rshunt`), which removed the warning but moved the code-1 up and down currents apart by 3.6% at tt, so it was dropped.

Note that any other deck that holds vforce off at ff, such as the loop, can meet the same warning in its operating point.
