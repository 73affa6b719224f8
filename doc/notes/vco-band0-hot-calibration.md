# vco: band 0 too fast for the calibration at 2.5 GHz with ff devices, 0.735 V and 125 °C

## What failed

With ff devices, 0.735 V and 125 °C (ff corner with the temperature at the top of the range), four of the ten fixed mismatch seeds could not run at N = 10. Bench `calibration` (`signoff sim signoff/pll.toml calibration --corner ff --at temp=125`, commit d23e17a, schematic with the model's logic RTL) gave band 0 at 2/7 VDD of 2.232 to 2.512 GHz over the nominal part and seeds 1 to 10, seed 6 above 2.5 GHz. The cold calibration at N = 10 ended in err_range (status 0x0008) on seeds 2, 3, 6 and 9, with the predicted lock position p = −0.37 to −0.59 against the guard's −0.35 (seed 6: counts 1092 and 1207). The nominal part calibrated at p = −0.18.

## Cause

The ring runs fastest with ff devices at the high supply and 125 °C. Band 0 there was 9.5% faster than at the ff corner's own −40 °C, and the nominal part kept only 1.8% to the calibration guard. At the bottom of the vctrl range the bias mirrors (Nnnd, Nnm, Nppd) and the starving devices (Nsp, Nsn) carry band 0's current at low overdrive, where a threshold offset moves the current most, so the seeds spread band 0 by −6% to +5% around the nominal part. The oscillator bench reads its seeds at the sign-off corners only, where ff is at −40 °C, so no row saw it.

## Attempts

Each attempt was measured first with a short probe at ff, 0.735 V, 125 °C (bands 0 and 1 at 2/7, 0.4, 0.5, 0.6 and 5/7 VDD, nominal part and seeds 1 to 10, schematic), then with `make blocks` at tt, ss and ff and the model bench on those parameters (`benches/model.py --params`), and the jitter budget at ss (`make noise`). Scratch runs in worktrees, not committed.

1. Less fixed current (Rrf from 9k/8 to 10.8k/8). Worst seed p = 0.29 at the hot crossing and every overlap wider (ss least overlap 14.6%, seeds 13.4%). Kept for a day in the tree. Not adopted: the ring reaches 5.0 GHz with less current and a steeper gain, so the jitter at ss rose from 2.86 to 3.18 ps (over the 3 ps stretch bar), and the stored retune 10 to 11 at ss after the cold ramp took the fast path on counts from 125 °C and ended in a tracking step, 1748 ns against the 1000 ns of row retune_stored.
2. Every mirror and starving device at 80n. Band 0 fell by 12% and the seeds' spread narrowed (9.2% against 11.1% of the nominal at 0.4 VDD), but band 15 at ss fell by 12.6% and the bands' spans narrowed, so the ss overlap of bands 14 and 15 dropped from 12.7 to 11.0%. Not taken further.
3. The bias diodes Nnnd, Nnm and Nppd at 80n with twice the fins, the starving devices left at 40n. The long diode copies only about 0.77 of its current into a 40n device of the same W/L, so every band fell by about 12%. Jitter at ss 2.97 ps, overlap at ss 9.90% (seeds 8.79%). The model stopped at ff on its own check that vctrl stays under the supply (a tracking step during the supply step to 0.665 V), which the model mend of commit 6bd7dbc answers; after it the stored retune 10 to 11 at ff after the hot ramp ran 2000 ns.
4. As 3, with the whole bias chain at 1.5 times its current and the diodes sized for a copy of about half. Jitter at ss 2.81 ps. Diodes of 48, 45 and 42 fins moved the bands by 0, +5 and +10%. The stored retunes after the temperature ramp failed at ff with 48 fins and at ss with 45. A screen of the 48-fin parameters with every frequency scaled by 1.01 to 1.07 passed both corners from 1.01 to 1.03 and failed ss from 1.04 up, so 47 fins (about 1.02) went in.

## Fix

Attempt 4 with 47 fins (commit cad218c): Nnnd and Nnm 4 × 47 fins and Nppd 2 × 94 fins at 80n, Nvti0 384 fins, Rrv 13.5k/12, Rrf 9k/12, the V-to-I mirror 768 fins with 333 Ω sources. At tt the diode copies 0.52 of its current into the starving devices (DC run of the pair) and the stage current falls by about a sixth at the bottom of the range. Device count and order are unchanged, so the seeds draw the same offsets.

On it, bench `calibration` at ff, 0.735 V, 125 °C gave band 0 at 2/7 VDD of 1.972 to 2.241 GHz, and every part calibrated and locked at N = 10, band 0 or 1, with p = 0.16 to 0.98. The model bench on the new parameters passed every row at tt, ss and ff (stored retunes 448 to 604 ns, no drift loss, oe error 0.10 to 0.12%, bandwidth 10.0 to 12.3 MHz, phase margin 61.2° or more), and the jitter budget gave 2.09 ps at tt and 2.81 ps at ss. The clean-clone sign-off run at commit b017e0b ended SIGNOFF PASS with these rows and every other at tt, ss, ff and ss_wire2, once the loop bench's step guard held the step after falling reference edges (note "loop: settling run stops at the first fb edge with a longer time step"). The datasheet gives its figures.

## Left open

The stored retunes after a full temperature ramp pass or fail by where the N = 10 and 11 locks sit in their bands: the fast path and the stored entries use counts taken at the calibration temperature. Moving the bands by 2% down failed the ff case, and by 2% up the ss case. This is logic work, listed in `signoff/pending` (retune_after_ramp).
