# vco: band overlap lost to offsets in the ring's bias

## What was seen

With a 10 mV sigma threshold offset on every device (scripts/mismatch.py, seeds 1 to 40), the oscillator's band edges at ss fell well short of the 8% overlap in several seeds, although every seed still covered 2.5 to 5.0 GHz. The worst seed lost about 9 points of overlap against the nominal part. A DC screen of the same seeds, which only compares the starving currents at vctrl = 2/7 and 5/7 of VDD, showed the tuning span moving by 3.2% (sigma) at ss, 4.9% at tt and 6.8% at ff, and it tracked the transient overlaps closely.

## Cause

Two things added up.

- The PMOS mirror of the V-to-I (Npvd0, Npvm0, one device each in weak inversion) copied only the part of the current that follows vctrl, while Rrf fed the fixed part straight into vn. An offset between the two devices changed the gain of the variable part alone, which is the span itself. A 10 mV offset moved the span by about 2% at ss and 3% at tt.
- Every device that scales the whole starving current also moves the span, by about a fifth of its own relative change at ss, because the ring's frequency is not proportional to its current. Nnnd, Nnm and Nppd were single 8-fin devices in moderate inversion, each worth 5 to 7% of current per 10 mV.

The same single devices set the p/n current ratio of all three stages (about 11% sigma at tt), which is most of the duty spread at osc.

## Attempted fix, not adopted

The fixed current was split between Rrf, hung on vpv so that it flows through the mirror together with the V-to-I current, and Rrd, feeding vn directly. A mirror offset then scales most of the current rather than the variable part alone. The mirror and the bias diodes were built from repeated instances with the same total fins: Npvd and Npvm 4 x 8, Nnnd and Nnm 8 x 1, Nppd 4 x 2 (78 devices in the cell instead of 55). In the DC screen the span sigma fell to 0.75% at ss, 0.92% at tt and 1.14% at ff.

The transient figures did not follow as far. Seeds 1 to 40 at ss (39 ran) still gave one seed at 7.97% (seed 18), and the duty spread at osc stayed at about 1.8% sigma at tt, because the stage sources, ring inverters and the first buffer inverter now set most of it. Worse, 3 of 61 seeded runs (tt seed 7 and ff seed 10 at node vpv, ss seed 32 at a starving source) failed their operating point even with the buffer's latch held, which stopped the vco bench at tt. Kvco/f also rose by 12 to 15%. So the committed schematic keeps the earlier bias, and the seeded overlap stays on the pending list.

Seeded transients of the committed ring (scripts/vco_seeds.py band_edges, schematic): at tt, seeds 1 to 10 gave a worst pair of 4.78% (one seed under 8%, mean worst pair 14.48%); at ss, 4.26% (two seeds under 8%, mean 10.35%). band_low stayed under 1.65 GHz and band_high over 7.2 GHz at every seed, so the range is covered.

## Degenerated mirror, under way

The next change degenerates the V-to-I mirror with source resistors, which carry no offset, instead of splitting it. Scratch runs outside the tree (schematic netlist edited by hand, not committed) first measured each device's effect on the DC span of the starving current, which predicts the seeded transient overlap to about 0.5 point over seeds 1 to 10. With 4 kΩ on each mirror device (64 fins) the mirror's effect fell from 2.3% to 0.3% of span per 10 mV at tt, and Nnnd then dominated. The best candidate so far adds the 4 kΩ sources, splits Nnnd, Nnm and Nppd into 4, 4 and 2 instances and trims the V-to-I resistor to 13.5 kΩ to restore the span. On the DC screen its span sigma over 200 seeds is 0.64% at ss (2.17% for the committed ring), and the predicted worst overlap of seeds 1 to 10 is 9.0% at ss and 12.7% at tt. Its nominal band edges from transients are 1.495 to 8.966 GHz at tt, 1.092 to 7.754 GHz at ss and 2.207 to 10.378 GHz at ff, with least overlaps of 14.40, 10.15 and 17.42%, and Kvco/f rises by 2 to 5%. Every ss band of its sweep needed the latch-held start. Seeded transients of this candidate (scratch runs, seeds 1 to 10) gave a worst overlap of 9.09% at ss and 12.53% at tt, against 4.26% and 4.78% for the committed ring, with every seed covering 2.5 to 5.0 GHz. It is not adopted yet for two reasons. Seed 7 at tt lost its operating point at `vpv` both from the plain start and from the nominal guess, and it converges only with the latch held or the plain Newton start, which the bench tries after a singular matrix but not after a failed operating point. Kvco/f also rises by 2 to 5%. Its seeds at ff and ss_wire2, the duty bench and the full oscillator bench were not run. An operating-point check of seeds 1 to 40 found the same kind of failure on the committed ring (tt seed 30), so the bench's order of starts needs the fix either way.

Next, the span has to lose its dependence on the mirror without new operating-point trouble, for example by degenerating the mirror with resistors (which carry no offset) instead of splitting it into instances, and the stage sources need the same treatment for the duty.
