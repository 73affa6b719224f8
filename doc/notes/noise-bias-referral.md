# Noise budget: the ring's bias chain referred to vctrl by summed powers

## What was wrong

The ring's bias group (V-to-I, mirrors, the two bias diodes and their resistors) reaches the ring through the starving gates, as vctrl does, so the budget takes it through Kvco. Up to commit bc36e0e it was referred to vctrl by one ratio for the whole group: the bias elements' current noise into the three held ring nodes, summed over the 16 bias points, over the squared gain from vctrl to the same currents, summed the same way. At tt this gave 35 nV/√Hz at vctrl at 1 MHz, a ring of 2.23 ps and a total of 2.37 ps (`make noise CORNER=tt`, schematic, model estimate).

## Cause

The gain from vctrl reaches a held node through both starving devices of the stage that drives it, and while that stage switches, their two changes of current largely cancel in the node's current. The devices on the vp side (Nnm and Nppd) move the pmos starving devices alone, so their noise current into the node does not cancel. Dividing it by the cancelled gain refers it too high. The rest of the chain moves vn and vp in the same ratio as vctrl and was referred about right.

## Fix

Each bias element is now referred through its own gains. The ring sees the chain only at the starving gates vn and vp, so an element moves the frequency by Kn·Tn + Kp·Tp, where Tn and Tp are its transfers to the two gates and Kn and Kp are the ring's Hz/V from each gate. The noise deck pushes a current into each gate at every bias point, which gives the signed gains from the gate to the three node currents, and Kn and Kp follow from the ISF as for a slow modulation. `.noise` at vn, at vp and across the two gives |Tn|, |Tp| and |Tn − Tp| of every element, and with them the sign between its two transfers. vctrl itself reaches the gates with gains Gn and Gp, so Kn·Gn + Kp·Gp is Kvco as the ISF sees it, and each element is referred to vctrl by dividing by it. In the tt run of the jitter budget document the gates gave Kn = +27.7 GHz/V and Kp = −16.8 GHz/V, with Gn = +0.087 and Gp = −0.101, and so 4.107 GHz/V against 4.240 GHz/V from the 10 mV step (3.1% apart). The run fails when the two differ by more than 10%.

With everything else as before (32 kick phases a node), the bias group at vctrl came to 30.1 nV/√Hz at 1 MHz at tt, its white part to 79% and its flicker to 69% of what the summed powers gave, and the ring to 2.10 ps, on the full and the merged netlist alike. At ss the ring went from 2.87 to 2.73 ps (working tree on top of bc36e0e, model estimate). The unit tests check the referral on known gains, in both orders of the two gates.
