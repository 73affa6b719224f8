# vco: band overlap lost to offsets in the ring's bias

## What was seen

With a 10 mV sigma threshold offset on every device (scripts/mismatch.py, seeds 1 to 40), the oscillator's band edges at ss fell well short of the 8% overlap in several seeds, although every seed still covered 2.5 to 5.0 GHz. The worst seed lost about 9 points of overlap against the nominal part. A DC screen of the same seeds, which only compares the starving currents at vctrl = 2/7 and 5/7 of VDD, showed the tuning span moving by 3.2% (sigma) at ss, 4.9% at tt and 6.8% at ff, and it tracked the transient overlaps closely.

## Cause

Two things added up.

- The PMOS mirror of the V-to-I (Npvd0, Npvm0, one device each in weak inversion) copied only the part of the current that follows vctrl, while Rrf fed the fixed part straight into vn. An offset between the two devices changed the gain of the variable part alone, which is the span itself. A 10 mV offset moved the span by about 2% at ss and 3% at tt.
- Every device that scales the whole starving current also moves the span, by about a fifth of its own relative change at ss, because the ring's frequency is not proportional to its current. Nnnd, Nnm and Nppd were single 8-fin devices in moderate inversion, each worth 5 to 7% of current per 10 mV.

The same single devices set the p/n current ratio of all three stages (about 11% sigma at tt), which is most of the duty spread at osc.

## First attempt: split mirror, not adopted

The fixed current was split between Rrf, hung on vpv so that it flows through the mirror together with the V-to-I current, and Rrd, feeding vn directly. A mirror offset then scales most of the current rather than the variable part alone. The mirror and the bias diodes were built from repeated instances with the same total fins: Npvd and Npvm 4 x 8, Nnnd and Nnm 8 x 1, Nppd 4 x 2 (78 devices in the cell instead of 55). In the DC screen the span sigma fell to 0.75% at ss, 0.92% at tt and 1.14% at ff.

The transient figures did not follow as far. Seeds 1 to 40 at ss (39 ran) still gave one seed at 7.97% (seed 18), and the duty spread at osc stayed at about 1.8% sigma at tt, because the stage sources, ring inverters and the first buffer inverter now set most of it. Worse, 3 of 61 seeded runs (tt seed 7 and ff seed 10 at node vpv, ss seed 32 at a starving source) failed their operating point even with the buffer's latch held, which stopped the vco bench at tt. Kvco/f also rose by 12 to 15%. So the committed schematic keeps the earlier bias, and the seeded overlap stays on the pending list.

Seeded transients of the committed ring (scripts/vco_seeds.py band_edges, schematic): at tt, seeds 1 to 10 gave a worst pair of 4.78% (one seed under 8%, mean worst pair 14.48%); at ss, 4.26% (two seeds under 8%, mean 10.35%). band_low stayed under 1.65 GHz and band_high over 7.2 GHz at every seed, so the range is covered.

## Second attempt: degenerated mirror, scratch runs

The next change degenerates the V-to-I mirror with source resistors, which carry no offset, instead of splitting it. Scratch runs outside the tree (schematic netlist edited by hand, not committed) first measured each device's effect on the DC span of the starving current, which predicts the seeded transient overlap to about 0.5 point over seeds 1 to 10. With 4 kΩ on each mirror device (64 fins) the mirror's effect fell from 2.3% to 0.3% of span per 10 mV at tt, and Nnnd then dominated. The best candidate added the 4 kΩ sources, split Nnnd, Nnm and Nppd into 4, 4 and 2 instances and trimmed the V-to-I resistor to 13.5 kΩ to restore the span. On the DC screen its span sigma over 200 seeds was 0.64% at ss (2.17% for the committed ring), and the predicted worst overlap of seeds 1 to 10 was 9.0% at ss and 12.7% at tt. Its nominal band edges from transients were 1.495 to 8.966 GHz at tt, 1.092 to 7.754 GHz at ss and 2.207 to 10.378 GHz at ff, with least overlaps of 14.40, 10.15 and 17.42%. Seeded transients of this candidate (scratch runs, seeds 1 to 10) gave a worst overlap of 9.09% at ss and 12.53% at tt, against 4.26% and 4.78% for the committed ring, with every seed covering 2.5 to 5.0 GHz. It was not adopted then. Seed 7 at tt lost its operating point at `vpv` both from the plain start and from the nominal guess, and it converged only with the latch held or the plain Newton start, which the bench then tried after a singular matrix but not after a failed operating point. Kvco/f also rose by 2 to 5%, and its seeds at ff and ss_wire2, the duty bench and the full oscillator bench were not run. An operating-point check of seeds 1 to 40 found the same kind of failure on the committed ring (tt seed 30), so the bench's order of starts needed the fix either way.

## Third attempt: degenerated mirror, adopted

Every oscillator run now goes through one order of starts, in which a failed operating point moves on to the next start as a singular matrix does (note "vco: operating points of seeded parts and of the hot, low-supply crossing"). With that, the second attempt's candidate went into the schematic unchanged.

| Device | Before | Third attempt (vco netlist 4bc11cc7) |
| --- | --- | --- |
| Rrv (V-to-I resistor) | 15 kΩ | 13.5 kΩ, to restore the span that the source resistors take |
| Npvd0, Npvm0 (mirror) | 32 fins, source at vdd | 64 fins, each with 4 kΩ (Rsd0, Rsm0) from vdd and cwire on its source node |
| Nnnd (diode to vn) | 8 fins | Nnnd_0 to Nnnd_3, 2 fins each |
| Nnm (n mirror to vp) | 8 fins | Nnm_0 to Nnm_3, 2 fins each |
| Nppd (diode at vp) | 8 fins | Nppd_0 and Nppd_1, 4 fins each |

At tt the V-to-I carries 5.0 µA at vctrl = 0.2 V and 23.1 µA at 0.5 V (operating point of the nominal cell, band 0), so the source resistors drop at most 92 mV.

That netlist of `xschem/vco.sch` has the same devices in the same order as the second attempt's hand-edited netlist, so its seeds draw the same offsets. Bench `vco` ran on it at tt, ss, ff and ss_wire2 (the stretch case) through `scripts/run_local.py`'s environment in a run folder outside the tree, one corner at a time, with at most three ngspice processes. Figures are from the schematic, nominal first and then seeds 1 to 10.

| Corner | band_low_ghz (nominal; seeds) | band_high_ghz (nominal; seeds) | overlap_pct, least (nominal; seeds) | Worst seed | Seeded pairs under 8% | Kvco/f at VDD/2, bands 0, 8, 15 (1/V) | Bench CPU, every run (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.495; 1.384 to 1.589 | 9.049; 8.334 to 9.376 | 14.42; 12.53 | 10 (bands 0 and 1) | 0 of 150 | 0.82, 0.85, 0.82 | 1912 |
| ss | 1.092; 1.026 to 1.145 | 7.908; 7.304 to 8.033 | 10.20; 9.09 | 10 (bands 9 and 10) | 0 of 150 | 0.76, 0.81, 0.75 | 2546 |
| ff | 2.207; 2.011 to 2.372 | 10.418; 9.516 to 10.932 | 17.43; 15.05 | 10 (bands 0 and 1) | 0 of 150 | 0.83, 0.85, 0.84 | 2459 |
| ss_wire2 | 1.091; 1.025 to 1.144 | 7.606; 7.041 to 7.741 | 10.39; 9.32 | 6 (bands 6 and 7) | 0 of 150 | 0.76, 0.81, 0.75 | 3803 |

Every printed band_low_ghz is at most 2.5, every band_high_ghz at least 5.0 and every overlap_pct at least 8, at every corner run. The worst seed moved from 4.78% to 12.53% at tt, from 4.26% to 9.09% at ss, from 4.88% to 15.05% at ff and from 4.44% to 9.32% at ss_wire2, and the highest seeded band_low_ghz at ff from 2.477 to 2.372 GHz. The seeds at tt and ss gave the same band edges as the scratch runs to the last printed digit. Seed 7 at tt failed its operating point from the plain start and from the guess, and ran from the third start with the latch held. At ff, seed 3 failed its operating point from the plain start and reported a singular matrix from the guess, and ran with the latch held, and seed 7 ran from the guess. Five seeds at ff (1, 2, 4, 7 and 9) ran a point past its window and were repeated with doubled windows, which cost them about 150 CPU seconds each. In seeds 1, 4 and 7 that point was the bottom of band 14 or 15, which the run's windows expect too high at ff, because they assume 11% between bands and the nominal bands at ff span only a factor of 3.64 from band 0 to band 15 at the bottom of the range. Seeds 2 and 9 were not looked into. At ss_wire2, seed 7 reported a singular matrix from the plain start and ran from the guess, and every band of the nominal sweep reported a singular matrix from the plain start and ran with the latch held, which doubled the sweep's CPU time (1178 s counted, about 2300 s spent). The nominal sweeps at tt, ss and ff needed no fall-back. Kvco/f is 4% higher at tt, 2 to 3% at ss and 5% at ff than with the earlier bias (0.78, 0.82, 0.79 at tt in the block parameters at commit 538800c), from the bench's own sweep table. The loop's two-point gain measurement sets the pump trim from the measured gain, so the bandwidth does not follow it one to one.

Bench `duty` at tt on the same netlist (seeds 1 to 10, schematic) gave duty_pct from 47.42% (seed 3) to 52.40% (seed 9), sigma 1.40%, against 48.66 to 52.67% and 1.34% with the earlier bias. The nominal part runs at 50.16%. The seeds' offsets fall on other devices now, because every device after the new ones in the cell draws a different value, and the duty spread still comes from the stage sources and ring inverters, which the change leaves alone.

## Bias chain at eight times the current

After these runs the bias chain in `xschem/vco.sch` was scaled to eight times its current for the ring's phase noise (vco netlist fde3eca5): Nvti0 256 fins, Rrv 1.6875 kΩ, Rrf 1.125 kΩ, the mirror 512 fins with 500 Ω sources, Nnnd_0 to Nnnd_3 and Nnm_0 to Nnm_3 16 fins each, Nppd_0 and Nppd_1 32 fins each. The ratios inside the bias chain are kept, and the n diode now feeds the starving devices 1 to 1 instead of 1 to 8, so the stage current is unchanged. The device count and order are unchanged as well, so the seeds draw the same offsets. Bench `vco` at tt on that netlist (same run setup, schematic) gave band_low_ghz 1.487 and 1.377 to 1.582 over the seeds, band_high_ghz 9.051 and 8.332 to 9.380, least overlap 14.48% and 12.58% (seed 10, bands 0 and 1), no seeded pair under 8%, and Kvco/f 0.82, 0.85, 0.82 (1/V), in 1990 CPU seconds. That is within 0.1 point of the overlaps above. Seed 7 ran from the guess. Bench `duty` at tt on it gave duty_pct from 47.41% (seed 3) to 52.40% (seed 9), nominal 50.18%, every seed in band 10 with no second start, in 170 CPU seconds. Bench `vco` at ss, ff and ss_wire2 was not run on this netlist here. The block parameters in `model/params` come from `make blocks` on it (document "Block parameters for the model", section Results).

## Left open

The stage sources and the ring inverters are single devices, and they set most of the duty spread (about 1.4% sigma at tt, where the plan aims at 1%). They need the same treatment as the bias, by splitting or degeneration, without costing the top band its speed.
