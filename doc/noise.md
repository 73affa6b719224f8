# Jitter budget

The specification holds the integrated jitter from 1 to 125 MHz offset at 5.0 GHz to 4 ps rms at the worst corner, with a stretch bar of 3 ps. ngspice has no periodic noise analysis and its devices are silent in transient, so we cannot simply run the loop and read its jitter. Every jitter and phase noise figure on this page is a model estimate instead. The device noise comes from `.noise` on the transistor cells at their bias points, the ring's from its impulse sensitivity, and each source reaches the output through the loop's linear transfer. No figure here is the jitter of a noiseless transient.

The budget is taken at N = 20 (5.0 GHz) at the band, trim code and lock vctrl that the model's cold start at N = 20 chooses at that corner. The loop gain is the one the model uses for bandwidth and phase margin (see the loop model document, section Figures):

L(s) = Icp · Kvco · Z(s) · e^(−sT/2) / (N · s),  Z(s) = (R1 + 1/sC1) ∥ 1/sC2,  T = 4 ns,

with Kvco in Hz/V as the local slope of the VCO table at the lock vctrl and Icp the mean of the up and down currents at the trim code and that vctrl. `noise/budget.py` builds the rational part with python-control and multiplies in the exact delay, on 400 log-spaced points from 1 to 125 MHz. Its unity-gain frequency agrees with `scripts/model.py` to 1e-3 (a unit test checks it).

## Sources

| Source | Cells on transistors | What `.noise` gives | Path to the output phase |
| --- | --- | --- | --- |
| ring | vco with the loop's osc load | S_φ of the free-running ring, white/f² + flicker/f³ (`noise/ring.py`) | (5.0 GHz / f0)² · \|1/(1+L)\|² |
| pump and bias | bias, cp, ugb, vforce | current noise into vctrl held at the lock voltage, up and dn both on, times the on share reset_s / 4 ns | (2π/Icp)² · \|N·L/(1+L)\|² |
| filter resistor | lpf, with the pump off, ugb, vforce and the vctrl wire on the node | R1's part of the vctrl noise voltage, open loop | (Kvco/f)² · \|1/(1+L)\|² |
| reference buffer, detector, divider output | refbuf, pfd (loaded by the pump), mcounter | σ of one edge at the detector, from each inverting stage | 8π²·fref·σ² at the reference, then \|N·L/(1+L)\|² |

The pump sees both currents only during the detector's reset overlap, so its current noise is scaled by the share of the reference period that the pump is on (1.85% at tt). This is exact for white noise. A gated flicker spectrum scales with the square of the share instead, so the pump's flicker is overstated. The pump's density is within 1% of its white level from 1 MHz up, so the overstatement does not reach the band.

The filter's noise is checked against 4kT·R1·\|1/(1 + sC2R1 + C2/C1)\|² with the corner's temperature and the model's R1, C1 and C2, and the run fails if the two differ by more than 5% up to 125 MHz. The other cells on vctrl add noise only below 10 kHz. The V-to-I gate of the vco cell is left off the node, since it is one 32-fin device against the 0.5 pF of C2.

Each edge source is white and is sampled once a reference period. An independent time error of σ rms on every edge gives a one-sided phase noise of 8π²·fref·σ² rad²/Hz at the reference, flat up to fref/2, which integrates back to (2π·fref·σ)². The σ of one stage is its output noise over its own bandwidth divided by the slew of its output edge. The stage is held at its switching point by a voltage source on the node that drives it, at the level that a DC sweep finds for an output at VDD/2. Its operating point starts from the sweep's node voltages there, because from scratch it fails at ff (see the note "Noise budget: a held edge stage loses its operating point at ff"). The noise is the white level (taken at 125 MHz) times √(π/2 · f₋₃dB). The slew is that of the same node's edge through 40 to 60% of VDD in a transient of refbuf, pfd, mcounter and pump joined as in the loop, with the reference through 200 Ω and the mcounter clocked at 2.5 GHz through two inverters. A cell's σ is the root sum of squares of its stages. These stages are counted:

| Cell | Stages (held node to output) |
| --- | --- |
| refbuf | ref_in to ref_mid, ref_mid to ref |
| pfd | ref to ref_inv, up_low to up, fb to fb_inv, dn_low to dn |
| mcounter | fbn to fb |

The detector's NAND latch stages and the divider's dynamic flip-flop stage (ck to fbn) have no static switching point, and the divider's clock buffer could not be swept in reasonable time through the counter's TSPC stages, so these are left out. If each of them were as noisy as the detector's input inverter (0.12 ps), the detector's line would grow from 0.21 to about 0.24 ps and the divider's from 0.05 to about 0.09 ps. Holding the whole cell at its input instead multiplies the first stage's noise by the next stage's gain (see the note "Noise budget: a held inverter chain multiplies its own noise").

The output phase noise of every source is integrated from 1 to 125 MHz, and the rms jitter is √(∫S_φ df) / (2π · 5.0 GHz). The total adds the spectra.

The closed-loop shaping, with reference-side noise low-pass filtered and multiplied by N and oscillator noise high-pass filtered, is that of "Design of Analog CMOS Integrated Circuits" (Razavi), chapter Phase-Locked Loops, section Nonideal Effects in PLLs. The ring's impulse sensitivity follows "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee), and its figure of merit is compared with the ring limit of "Jitter and phase noise in ring oscillators" (Hajimiri, Limotyrakis and Lee).

## Results

The tt column is `make noise CORNER=tt` on the parameters that `model/params/tt.json` held at the time (stamped f4c91cf+changes) and on the cells as netlisted then, whose vco cell (checksum fde3eca515c2) carries the reworked V-to-I. The model's cold start at N = 20 chose band 10 and trim 15 and locked at 0.3677 V, where Icp is 90.6 µA, Kvco 4.257 GHz/V and the loop crosses unity at 12.0 MHz. The ss and ff columns come from the same command at those corners (`python3 -m noise --corner ss`, plot kept out of the repository) on the same cells and on the parameter files of the same stamp. At ss the start chose band 12 and trim 16 at 0.3109 V (Icp 77.0 µA, Kvco 4.149 GHz/V, unity gain at 11.7 MHz), and at ff band 7 and trim 14 at 0.4064 V (Icp 111.1 µA, Kvco 4.168 GHz/V, unity gain at 11.8 MHz). The ff run came last, after the sweeps' start moved from 0 V to 5 mV (see the note "Noise budget: a held edge stage loses its operating point at ff").

| Source | Plan budget (ps) | tt (ps) | ss (ps) | ff (ps) |
| --- | --- | --- | --- | --- |
| ring | 2.0 | 2.23 | 2.87 | 1.78 |
| pump and bias | 1.2 | 0.64 | 1.17 | 0.54 |
| filter resistor | 0.8 | 0.43 | 0.53 | 0.34 |
| reference buffer | | 0.07 | 0.08 | 0.05 |
| detector | | 0.21 | 0.24 | 0.15 |
| divider output | | 0.05 | 0.07 | 0.03 |
| divider and detector, together | 0.5 | 0.22 | 0.27 | 0.16 |
| total | 2.5 | 2.37 | 3.16 | 1.89 |
| specification (stretch) | | 4 (3) | 4 (3) | 4 (3) |

![Closed-loop phase noise at tt](phase_noise_tt.png)

The plot (`doc/phase_noise_tt.png`, written by the tt run above) shows L(f) = S_φ/2 of every source and the total after the loop, a model estimate, with the integration band shaded.

At tt the estimate meets the specification's 4 ps and the 3 ps stretch bar. The ring gives 89% of the power. Inside the ring the V-to-I and bias devices (the ring's bias group) give 1.59 ps taken alone, the starving devices 1.48 ps and the inverters 0.51 ps, nearly all of it white noise. The bias group reaches the ring through Kvco as about 35 nV/√Hz at vctrl at 1 MHz, against 7.9 nV/√Hz from the filter resistor. An earlier tt run on the V-to-I before its rework (vco checksum 4bc11cc79703, 0.43 mW) gave 4.63 ps, with the bias group at 96 nV/√Hz and 4.29 ps on its own. The loop side stays inside its share of the plan (0.80 ps together at tt against 1.5 ps).

The worst corner is ss at 3.16 ps, inside the specification's 4 ps and above the 3 ps stretch bar. There the ring gives 2.87 ps and the pump 1.17 ps, because the pump is on for 2.44% of the period and runs at 77 µA. At ff the total is 1.89 ps. The slow corner with doubled wire loads (ss_wire2) has no parameter file of its own, so only bench `model` in sign-off gives its figure.

## The ring's phase noise

`noise/ring.py` builds the free-running ring's phase noise from its impulse sensitivity function (ISF), measured with charge kicks in a transient, and from the devices' noise, given by `.noise` at bias points of one cycle. The ring runs in the vco sweep's deck at the band and lock vctrl that the model's cold start at N = 20 chose, with the loop's own osc load (prescaler, output buffer with the clock-tree stub and the long osc net) on its own supply.

After 10 cycles of settling, a trapezoid of charge (2% of qmax over 1.5 ps) is pushed into one ring node at a time, at 32 phases on each of the three nodes, so every node gets its own function. Kicks follow each other after just under two periods. A kick's shift is the change in the mean delay of all six edges against an unkicked run of the same deck, read from one to about 1.6 periods after the kick. Both runs use trap integration with a 1 ps maximum step, about 200 steps a cycle. The ISF is

    Gamma(phase) = 2 pi (advance / T) (qmax / dq)

where an advance (earlier edges) is positive and the phase is taken on the kicked node's own rising edge. qmax is the capacitance of ring0 at 1 GHz, averaged over the bias points below, times its swing. Every fourth kick on ring0 is repeated at half charge right after its twin, and one kick carries no charge. The estimate fails when a half kick differs from its twin by more than 5% of the peak of Gamma, or when the empty kick moves the ring by more than 2% of the largest shift. The three nodes' functions differ by about 5% rms, which is why each node gets its own.

At 16 points of the cycle before the first kick, the ring nodes are held at their transient voltages by sources. `.noise` (default sparse solver, since KLU breaks it) gives the current into each node from 1 kHz to 1 GHz, with each element's part, and each part is fitted to a + b/f. The elements are grouped from node names alone: ring inverters, starving sources, band switches, buffer, bias (V-to-I, mirrors and their resistors) and the load outside the cell. Every group except the bias goes through the ISF of the node it drives, after "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee), in its sections on white and 1/f noise sources and on cyclostationary sources:

    S_phi(f) = white / f^2 + flicker / f^3,   L(f) = S_phi(f) / 2
    white    = sum over nodes k of mean_t( Gamma_k(t)^2 a_k(t) ) / (4 pi^2 qmax^2)
    flicker  = sum over nodes k of mean_t( Gamma_k(t) sqrt(b_k(t)) )^2 / (4 pi^2 qmax^2)

summed over the elements of the group. The bias group feeds all three stages at once through the starving gates, as vctrl does, and `.noise` gives magnitudes only. We therefore refer it to vctrl through the gain from vctrl and take it through Kvco, which the function measures with a second transient 10 mV higher: S_phi = Kvco^2 S_v(f) / f^2.

The first version of the ring, whose bias chain ran at an eighth of today's current, came out at −70.5 dBc/Hz at 1 MHz at tt, nine tenths of it from the bias chain, and the budget at 4.63 ps (note "vco: phase noise set by the bias chain"). With the chain at eight times the current the bias group fell by about 9 dB.

### The ring against its power

The figures below are what `ring_noise` returned in the tt run of the table above. The white parts of the ring inverters and starving sources alone give a figure of merit 10 dB short of the limit of a single-ended CMOS ring in "Jitter and phase noise in ring oscillators" (Hajimiri, Limotyrakis and Lee), which is −165.3 dB at 25 °C with eta = 0.75 and VDD/Vchar = 2 (assumed constants). That is a plausible place for a current-starved ring, whose starving devices add their own noise to that of the inverters, and whose bias chain now draws more than half of the cell's power. Measured on the earlier vco, the ring's own Kvco agreed with the block table's local slope within 0.4%.

| Figure | tt |
| --- | --- |
| f0 | 4.978 GHz |
| power of the vco cell | 1.046 mW |
| Γ rms, Γ dc | 1.243, −0.053 |
| qmax | 22.33 fC (32.74 fF × 0.682 V) |
| L at 1 MHz, free running | −77.4 dBc/Hz |
| figure of merit at 1 MHz | −151.2 dB |
| the same for the inverters' and starving devices' white parts | −155.5 dB |
| single-ended ring limit at 25 °C | −165.3 dB |

## Running it

`make noise CORNER=tt` runs the budget outside sign-off. It prepares the corner's header and cells as `scripts/run_local.py` does, reads `model/params/tt.json`, runs the model's cold start at N = 20, then the loop-side decks one at a time and the ring, prints every source and the total and writes `doc/phase_noise_tt.png`. Its run folder is `build/run/noise/tt` unless `NOISE_RUN` names another.

In sign-off, bench `model` runs the same budget at every corner after its cold starts, on the block parameters it has just measured, in a thread beside the relock cases. It prints `jitter_ps` (the total), which rows jitter, jitter_3ps and jitter_wire2 judge, and gives every source's share on stderr. A failed noise run fails the bench. With `--params` there are no corner netlists, so it prints no jitter and says why.

| Part | CPU at tt (s) | ss (s) | ff (s) |
| --- | --- | --- | --- |
| pump, filter and edge decks | 161 | 163 | 151 |
| ring | 250 | 262 | 249 |

Almost all of the loop side's time goes to the edge transient (about 55 s) and the seven stages, each a DC sweep and then an operating point and a `.noise` run of the pfd with its pump. The pump and filter decks take about a second each.

`tests/test_noise_budget.py` checks the integration against white phase noise of a known level, the shaping against known loops (N², the low-pass and high-pass sides, a factor of two in N or in the output frequency), the agreement with the model's unity-gain frequency, the reading of `.noise` output (a missing vector or a garbled line fails), the edge jitter from a single-pole density and a known slew, and the 4kTR1 check.
