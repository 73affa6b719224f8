# vco: band edges read before the off elements' plates settled

## What was seen

Scratch runs at ss on the merged nominal netlist (working tree on top of bc36e0e, schematic) held one band for hundreds of cycles and read the period of every pair of cycles. After a step from band 0 to band 15 at 2/7 of VDD the ring started 9.4% fast, was still 0.5% fast after 16 cycles and 0.13% fast after 60, and settled to within 0.03% only after about 200 cycles (6.289 GHz). A step up by one band, as the seeds' stepped run makes at the bottom of the range, left the ring 0.06 to 0.2% fast three cycles later, and the drift went on for more than 150 cycles. A run that starts from its operating point in an upper band does the same, because every off element starts from the operating point's plate level: band 11 started 6.4% fast and was still 0.2% fast after eight cycles.

So every earlier oscillator figure was read before the ring had settled. The band sweep of bench `vco` and of the block parameters started each band from its operating point and averaged cycles 4 to 9. The seeds' run stepped up one band at a time at the bottom of the range and read three cycles after each step, then stepped down at the top. Band 0 has every element on and is not affected. The error grows with the number of off elements:

| Figure at ss, nominal part | Earlier run | Settled (stepped runs below) |
| --- | --- | --- |
| band 15 at 5/7 of VDD, bench `vco` (GHz) | 7.906 (sweep) | 7.763 (−1.8%) |
| least adjacent overlap, bench `vco` (%) | 10.20 (sweep) | 10.23 |
| block parameters, band 0 / 5 / 10 / 15 | sweep, as in `model/params/ss.json` | −0.02 / −0.10 to −0.16 / −0.51 to −0.69 / −1.61 to −1.78% |

The seeds' run came much closer, since its upper bands at the top of the range were read after a step down. Seed 1 at ss gave band 0 at 1.0605 GHz, band 15 at 7.6418 GHz and a least overlap of 10.92% with the earlier run, and 1.0603 GHz, 7.6402 GHz and 10.98% with the stepped runs below. At the crossing ss_cold (−40 °C), where the plates pump far more slowly, the sweep on the ring before its bias chain was scaled gave a least overlap of 11.22%, and the stepped runs on the present ring 13.23% (document "Corner crossings", section Oscillator). The scaling itself moved the overlaps at tt by less than 0.1 point.

## Cause

An element that is switched off leaves its plate (`bk0` to `bk14`) on the ring node through its capacitor, with only the off switch to ground. The plate follows the ring node with a gain of 0.97 to 0.98, and it pumps itself through the switch, which conducts in reverse whenever the plate goes below ground, until the leakage at its top balances the conduction at its bottom. At ss the settled plate runs from about −71 mV to 0.54 V, that is 0.98 times its ring node less 88 mV. A plate that has just been switched off starts from ground, and one that starts from the operating point starts at ground or 0.25 V lower, depending on its ring node's level there. Until it reaches its settled level, its switch conducts for part of every cycle and the element loads the ring less than it will once settled, which is why the ring runs fast. The pumping slows as the plate approaches its level, so the last few tenths of a percent take hundreds of cycles.

## Fix

The stepped runs of `scripts/vco_seeds.py` never switch an element off. Each run begins in its highest band, with every off plate preset in the `.ic` line to 0.98 times its ring node's level there plus −88 mV (ring0 and ring2 held low, ring1 high), and steps the bands down only. Switching an element on grounds its plate through the switch, and the ring then settles within a cycle. Within a band the vctrl points run up and down in turn.

Held runs from that start (scratch decks, 2 ps maximum step) stayed within 0.02% of their own settled period over 640 cycles at band 15 and 5/7 of VDD and over 200 cycles at band 5, at ss. At band 15 and 2/7 of VDD the first cycles were 0.05 to 0.08% fast against 150 cycles later (5 ps step), and a start 20 mV away from the preset gave the same. At tt the same preset held band 15 within 0.02% over 250 cycles. Against a copy of the run that settles 40 cycles at its start, 8 after each band step and 3 ns after each vctrl step, the short settling moved no band edge by more than 0.017% at ss.

At ss_cold a held run of band 15 from the preset gave the same period to 0.03% over 480 cycles, and a preset 30 mV higher gave the same periods to 0.01%, so the level does not have to be exact where the plates move slowly. The bench's figures at ss and ss_wire2 are set against the earlier ones in the note "vco: stepped runs at a larger time step".
