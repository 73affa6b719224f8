# Noise budget: singular matrix in the pump's .noise operating point

## What failed

The first `make noise` at tt stopped in the pump's noise deck with "singular matrix: check node xvfn.force_hi_b". Gmin stepping went on to converge, but the run is read as failed. The same deck had passed a few minutes earlier at the same trim code with vctrl 30 µV higher, and it passed again with the plain Newton start (`noopiter` removed) only to warn at another vforce node.

## Cause

The deck holds vforce off, as the loop does between calibrations, and its open transmission gates leave internal nodes with no DC path but leakage. This is the case of the note "vforce: singular matrix in the cold DC sweep", here at tt, and whether the gmin steps pass through a singular pivot depends on the exact bias.

## Fix

The pump and filter noise decks put a 10 GΩ shunt on every node (`rshunt`). A deck that still meets a singular matrix is repeated once with 1 GΩ, and a second one fails the run. At tt the 10 GΩ deck passed at one lock voltage (0.3804 V) and met the warning again at another (0.3677 V), where the 1 GΩ rerun passed. Even the 1 GΩ shunt draws under 0.4 nA a node at the lock voltage, against the 90 µA of the pump, and its own noise current (about 4e-15 A/√Hz) is under 1e-3 of the pump's 2e-11 A/√Hz, so neither the operating point nor the noise moves measurably. The 100 MΩ shunt that moved the code-1 currents in the pump bench is ten times stronger again.
