# Jitter budget

The specification holds the integrated jitter from 1 to 125 MHz offset at 5.0 GHz to 4 ps rms at the worst corner, with a stretch bar of 3 ps. ngspice has no periodic noise analysis and its devices are silent in transient, so we cannot simply run the loop and read its jitter. Every jitter and phase noise figure on this page is a model estimate instead. The device noise comes from `.noise` on the transistor cells at their bias points, the ring's from its impulse sensitivity, and each source reaches the output through the loop's linear transfer. No figure here is the jitter of a noiseless transient.

The estimate holds device noise only. Every cell runs on an ideal supply, the ring included, so supply noise is not in it, although the ring's frequency moves with its supply about as much as with vctrl. Wherever the figure is quoted it is "device noise, ideal supply", and it is given to 0.1 ps, since the impulse sensitivity is good to about 10% (transient noise injection agreed with it that closely).

The budget is taken at N = 20 (5.0 GHz) at the band, trim code and lock vctrl that the model's cold start at N = 20 chooses at that corner. The loop gain is the one the model uses for bandwidth and phase margin (see the loop model document, section Figures):

L(s) = Icp · Kvco · Z(s) · e^(−sT/2) / (N · s),  Z(s) = (R1 + 1/sC1) ∥ 1/sC2,  T = 4 ns,

with Kvco in Hz/V as the local slope of the VCO table at the lock vctrl and Icp the mean of the up and down currents at the trim code and that vctrl. `noise/budget.py` builds the rational part with python-control and multiplies in the exact delay, on 400 log-spaced points from 1 to 125 MHz. Its unity-gain frequency agrees with `scripts/model.py` to 1e-3 (a unit test checks it).

## Sources

| Source | Cells on transistors | What `.noise` gives | Path to the output phase |
| --- | --- | --- | --- |
| ring | vco with the loop's osc load | S_φ of the free-running ring, white/f² + flicker/f³ (`noise/ring.py`) | (5.0 GHz / f0)² · \|1/(1+L)\|² |
| pump and bias | bias, cp, ugb, vforce | current noise into vctrl held at the lock voltage, up and dn both on, gated by the detector's reset overlap | (2π/Icp)² · \|N·L/(1+L)\|² |
| filter resistor | lpf, with the pump off, ugb, vforce and the vctrl wire on the node | R1's part of the vctrl noise voltage, open loop | (Kvco/f)² · \|1/(1+L)\|² |
| reference buffer, detector, divider output | refbuf, pfd (loaded by the pump), mcounter | σ of one edge at the detector, from each inverting stage | 8π²·fref·σ² at the reference, then \|N·L/(1+L)\|² |

The pump passes current to the filter only during the detector's reset overlap, which is D = 1.85% of the reference period at tt (74 ps). Gating a stationary noise of one-sided density S with such a window folds S from every harmonic of the reference into the band:

    S_gated(f) = sum over m of |c_m|^2 S(|f − m fref|),   |c_m|^2 = (D sinc(m D))^2,

whose weights add up to D. A white density would give D·S, and a density that lies far below fref gives D²·S, which is why the pump's flicker noise does not reach the band. The window is short, so the sum reaches out to about 1/(74 ps), or 13 GHz, and the pump deck is swept from 1 kHz to 100 GHz. Harmonics beyond the sweep take its last density, with the weight that is left of D. At tt the pump's density falls by 2.6 dB from 100 MHz to 3.2 GHz and by 6.6 dB to 10 GHz, because its own capacitances shunt the devices' noise, and the gated density in the band is 52% of D·S. At ss it is 37% and at ff 51% (see the note "Noise budget: the pump's gated noise taken as white").

The filter's noise is checked against 4kT·R1·\|1/(1 + sC2R1 + C2/C1)\|² with the corner's temperature and the model's R1, C1 and C2, and the run fails if the two differ by more than 5% up to 125 MHz. The other cells on vctrl add noise only below 10 kHz. The V-to-I gate of the vco cell is left off the node, since it is one 32-fin device against the 0.5 pF of C2.

Each edge source is white and is sampled once a reference period. An independent time error of σ rms on every edge gives a one-sided phase noise of 8π²·fref·σ² rad²/Hz at the reference, flat up to fref/2, which integrates back to (2π·fref·σ)². The σ of one stage is its output noise over its own bandwidth divided by the slew of its output edge. The stage is held at its switching point by a voltage source on the node that drives it, at the level that a DC sweep finds for an output at VDD/2 (20 mV steps, then 1 mV steps from 50 mV below the crossing). Its operating point starts from the sweep's node voltages there, because from scratch it fails at ff (see the note "Noise budget: a held edge stage loses its operating point at ff"). The noise is the white level (taken at 125 MHz) times √(π/2 · f₋₃dB). The slew is that of the same node's edge through 40 to 60% of VDD in a transient of refbuf, pfd, mcounter and pump joined as in the loop, with the reference through 200 Ω and the mcounter clocked at 2.5 GHz through two inverters. That transient runs with `trtol=1` and a 10 ps maximum step, so the step control follows each edge. Against a run at a fixed 0.5 ps step, it gave the slews of every output stage within 1% at tt and those of the detector's two input inverters, whose edges take 1 ps from 40 to 60%, within 6%. A cell's σ is the root sum of squares of its stages. These stages are counted:

| Cell | Stages (held node to output) |
| --- | --- |
| refbuf | ref_in to ref_mid, ref_mid to ref |
| pfd | ref to ref_inv, up_low to up, fb to fb_inv, dn_low to dn |
| mcounter | fbn to fb |

The detector's NAND latch stages and the divider's dynamic flip-flop stage (ck to fbn) have no static switching point, and the divider's clock buffer could not be swept in reasonable time through the counter's TSPC stages, so these are left out. If each of them were as noisy as the detector's input inverter (0.12 ps at tt), the detector's line would grow from 0.21 to about 0.24 ps and the divider's from 0.05 to about 0.09 ps. Holding the whole cell at its input instead multiplies the first stage's noise by the next stage's gain (see the note "Noise budget: a held inverter chain multiplies its own noise").

The output phase noise of every source is integrated from 1 to 125 MHz, and the rms jitter is √(∫S_φ df) / (2π · 5.0 GHz). The total adds the spectra.

The closed-loop shaping, with reference-side noise low-pass filtered and multiplied by N and oscillator noise high-pass filtered, is that of "Design of Analog CMOS Integrated Circuits" (Razavi), chapter Phase-Locked Loops, section Nonideal Effects in PLLs. The ring's impulse sensitivity follows "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee), and its figure of merit is compared with the ring limit of "Jitter and phase noise in ring oscillators" (Hajimiri, Limotyrakis and Lee).

## Results

Every column comes from `python3 -m noise` at its corner on the working tree on top of commit bc36e0e, with the cells as netlisted there (vco checksum fde3eca515c2) and the block parameters in `model/params` (stamped f4c91cf+changes). The tt column is `make noise CORNER=tt`, which also wrote the plot below, and the other two kept their plots out of the repository. The model's cold start at N = 20 chose, at each corner:

| Corner | Band | Trim | Lock vctrl (V) | Icp (µA) | Kvco (GHz/V) | Unity gain (MHz) | Pump on (% of the period) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10 | 15 | 0.3695 | 90.6 | 4.255 | 12.00 | 1.85 |
| ss | 12 | 16 | 0.3109 | 77.0 | 4.149 | 11.74 | 2.44 |
| ff | 7 | 14 | 0.4064 | 111.1 | 4.168 | 11.84 | 1.49 |

| Source (ps rms, device noise, ideal supply) | Plan budget | tt | ss | ff |
| --- | --- | --- | --- | --- |
| ring | 2.0 | 2.1 | 2.7 | 1.6 |
| pump and bias | 1.2 | 0.5 | 0.7 | 0.4 |
| filter resistor | 0.8 | 0.4 | 0.5 | 0.3 |
| reference buffer | | 0.1 | 0.1 | 0.1 |
| detector | | 0.2 | 0.2 | 0.2 |
| divider output | | under 0.1 | 0.1 | under 0.1 |
| divider and detector, together | 0.5 | 0.2 | 0.3 | 0.2 |
| total | 2.5 | 2.2 | 2.9 | 1.7 |
| total before each bias element had its own referral and the pump its spectrum (sign-off at c75f1c5) | | 2.4 | 3.2 | 1.9 |
| specification (stretch) | | 4 (3) | 4 (3) | 4 (3) |

![Closed-loop phase noise at tt](phase_noise_tt.png)

The plot (`doc/phase_noise_tt.png`, written by the tt run above) shows L(f) = S_φ/2 of every source and the total after the loop, a model estimate of device noise with an ideal supply, with the integration band shaded.

At tt the estimate is 2.2 ps, inside the specification's 4 ps and the 3 ps stretch bar. The ring gives 91% of the power. Inside the ring the starving devices give 1.5 ps taken alone, the V-to-I and bias devices (the ring's bias group) 1.4 ps and the inverters 0.5 ps, nearly all of it white noise. The bias group reaches the ring as 30.1 nV/√Hz at vctrl at 1 MHz, against 7.9 nV/√Hz from the filter resistor. An earlier tt run on the V-to-I before its rework (vco checksum 4bc11cc79703, 0.43 mW) gave 4.63 ps, with the bias group at 96 nV/√Hz and 4.29 ps on its own. The loop side stays inside its share of the plan (0.7 ps together at tt against 1.5 ps).

The worst corner is ss at 2.9 ps, inside the specification's 4 ps and under the 3 ps stretch bar, for device noise with an ideal supply. There the ring gives 2.7 ps (starving devices 1.9 ps, bias group 1.7 ps and inverters 0.8 ps alone) and the pump 0.7 ps. At ff the total is 1.7 ps. The slow corner with doubled wire loads (ss_wire2) has no parameter file of its own, so only bench `model` in sign-off gives its figure.

Two changes moved the figures from those of the sign-off run at c75f1c5, whose cells and parameters are the same. Each element of the ring's bias group is now referred to vctrl through its own gains instead of one ratio of summed powers for the group, which took the ring from 2.23 to 2.10 ps at tt and from 2.87 to 2.73 ps at ss (note "Noise budget: the ring's bias chain referred to vctrl by summed powers"). The pump's gated noise now follows its spectrum, which took its line from 0.64 to 0.46 ps at tt and from 1.17 to 0.69 ps at ss. The edge transient's new step and the merged netlist moved the detector's line by 0.002 ps at tt, and 16 kick phases a node instead of 32 moved the ring by under 1% (2.10 to 2.08 ps at tt, 2.73 to 2.71 ps at ss).

## The ring's phase noise

`noise/ring.py` builds the free-running ring's phase noise from its impulse sensitivity function (ISF), measured with charge kicks in a transient, and from the devices' noise, given by `.noise` at bias points of one cycle. The ring runs in the vco sweep's deck at the band and lock vctrl that the model's cold start at N = 20 chose, with the loop's own osc load (prescaler, output buffer with the clock-tree stub and the long osc net) on its own supply.

After 10 cycles of settling, a trapezoid of charge (2% of qmax over 1.5 ps) is pushed into one ring node at a time, at 16 phases on each of the three nodes, so every node gets its own function and the cycle gets 48 kicks. Kicks follow each other after just under two periods. A kick's shift is the change in the mean delay of all six edges against an unkicked run of the same deck, read from one to about 1.6 periods after the kick. The unkicked run cannot be replaced by a periodic extension of a short one, because the ring's period still creeps by about 0.1% over such a run (200.46 ps at the tenth cycle and 200.62 ps at the hundredth, in a 47 ns run at tt). Both runs use trap integration with a 1 ps maximum step, which ngspice takes at every step (25,120 points over 25.1 ns at tt). That is 200 steps a cycle at 5 GHz, the step that jitter needs. The ISF is

    Gamma(phase) = 2 pi (advance / T) (qmax / dq)

where an advance (earlier edges) is positive and the phase is taken on the kicked node's own rising edge. qmax is the capacitance of ring0 at 1 GHz, averaged over the bias points below, times its swing. Every fourth kick on ring0 is repeated at half charge right after its twin, and one kick carries no charge. The estimate fails when a half kick differs from its twin by more than 5% of the peak of Gamma, or when the empty kick moves the ring by more than 2% of the largest shift. The three nodes' functions differ by about 5% rms at tt and ff (1% at ss), which is why each node gets its own. Runs at tt and ss with 32 phases a node gave the same S_φ at 1 and 10 MHz within 2.5% when only every other phase was kept, so 16 phases a node are enough.

At 16 points of the cycle before the first kick, the ring nodes are held at their transient voltages by sources, with the output buffer's latch held by a nodeset (see the note "Noise budget: the ring's noise deck meets a singular matrix in the output buffer at ff"). `.noise` (default sparse solver, since KLU breaks it) gives the current into each node from 1 kHz to 1 GHz, with each element's part, and each part is fitted to a + b/f. The elements are grouped from node names alone: ring inverters, starving sources, band switches, buffer, bias (V-to-I, mirrors and their resistors) and the load outside the cell. Every group except the bias goes through the ISF of the node it drives, after "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee), in its sections on white and 1/f noise sources and on cyclostationary sources:

    S_phi(f) = white / f^2 + flicker / f^3,   L(f) = S_phi(f) / 2
    white    = sum over nodes k of mean_t( Gamma_k(t)^2 a_k(t) ) / (4 pi^2 qmax^2)
    flicker  = sum over nodes k of mean_t( Gamma_k(t) sqrt(b_k(t)) )^2 / (4 pi^2 qmax^2)

summed over the elements of the group.

### The bias group

The bias group reaches the ring only through the starving gates vn and vp, and it moves all three stages at once, as vctrl does. So we refer it to vctrl and take it through Kvco, which the function measures with a second transient 10 mV higher: S_phi = Kvco² S_v(f) / f². Each element is referred through its own gains, since the devices on the vp side (Nnm and Nppd) move only the pmos starving devices while the rest of the chain moves both gates in the ratio that vctrl does (see the note "Noise budget: the ring's bias chain referred to vctrl by summed powers").

At every bias point the noise deck pushes a current into each gate in turn and reads the signed change of the three node currents, which gives the gain g_k,j(t) from gate j to the current into node k. The ring's Hz/V from each gate then follows from the ISF, as for a modulation much slower than the cycle:

    K_j = sum over nodes k of mean_t( Gamma_k(t) g_k,j(t) ) / (2 pi qmax)

At the first bias point `.noise` at vn, at vp and across the two gives every element's transfers \|T_n\|, \|T_p\| and \|T_n − T_p\| to the gates, and with them its frequency noise \|K_n·T_n + K_p·T_p\|², signs included. An AC run from vctrl gives the gates' own gains G_n and G_p, so K_n·G_n + K_p·G_p is Kvco as the ISF sees it, and each element is referred to vctrl by dividing its frequency noise by the square of that. The run fails when this Kvco and the one from the 10 mV step differ by more than 10%.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| K_n, K_p (GHz/V) | +27.7, −16.8 | +24.3, −13.7 | +30.4, −19.4 |
| G_n, G_p (V/V) | +0.087, −0.101 | +0.097, −0.119 | +0.078, −0.085 |
| Kvco from the gates and the ISF (GHz/V) | 4.107 | 3.992 | 4.034 |
| Kvco from the 10 mV step (GHz/V) | 4.240 | 4.126 | 4.172 |
| bias group at vctrl at 1 MHz (nV/√Hz) | 30.1 | 35.9 | 25.4 |
| of which Nnnd, Nnm, Nppd | 21.5, 11.0, 9.6 | 24.8, 13.2, 11.2 | 18.6, 9.1, 8.1 |

The first version of the ring, whose bias chain ran at an eighth of today's current, came out at −70.5 dBc/Hz at 1 MHz at tt, nine tenths of it from the bias chain, and the budget at 4.63 ps (note "vco: phase noise set by the bias chain"). With the chain at eight times the current the bias group fell by about 9 dB.

### The ring against its power

The figures below are what `ring_noise` returned in the tt run of the table above. The white parts of the ring inverters and starving sources alone give a figure of merit 10 dB short of the limit of a single-ended CMOS ring in "Jitter and phase noise in ring oscillators" (Hajimiri, Limotyrakis and Lee), which is −165.3 dB at 25 °C with eta = 0.75 and VDD/Vchar = 2 (assumed constants). That is a plausible place for a current-starved ring, whose starving devices add their own noise to that of the inverters, and whose bias chain now draws more than half of the cell's power. The ring's own Kvco from the 10 mV step agreed with the block table's local slope within 0.4%.

| Figure | tt |
| --- | --- |
| f0 | 4.985 GHz |
| power of the vco cell | 1.048 mW |
| Γ rms, Γ dc | 1.218, −0.049 |
| qmax | 22.33 fC (32.74 fF × 0.682 V) |
| L at 1 MHz, free running | −78.2 dBc/Hz |
| figure of merit at 1 MHz | −151.9 dB |
| the same for the inverters' and starving devices' white parts | −155.6 dB |
| single-ended ring limit at 25 °C | −165.3 dB |

## Running it

`make noise CORNER=tt` runs the budget outside sign-off. It prepares the corner's header and cells as `scripts/run_local.py` does, reads `model/params/tt.json`, runs the model's cold start at N = 20, then the loop-side decks one at a time and the ring, prints every source and the total and writes `doc/phase_noise_tt.png`. Its run folder is `build/run/noise/tt` unless `NOISE_RUN` names another. It ends with `bench_cpu_s`, its own CPU and that of every simulator it ran.

In sign-off, bench `model` runs the same budget at every corner after its cold starts, on the block parameters it has just measured, in a thread beside the relock cases. It prints `jitter_ps` (the total), which rows jitter, jitter_3ps and jitter_wire2 judge, and gives every source's share on stderr. A failed noise run fails the bench. With `--params` there are no corner netlists, so it prints no jitter and says why.

Every deck runs on the merged netlist of `netlists.nominal`, in which each group of identical parallel devices is one device with the fins summed (827 devices as 490). In BSIM-CMG the noise of parallel copies is that of one device with their fins: four nmos_slvt devices of 16 fins against one of 64 (gate at 0.2, 0.35 and 0.5 V) and two pmos_slvt devices of 32 fins against one of 64 gave the same drain current noise at 1 kHz, 1 MHz and 1 GHz within 3e-5. The whole budget at tt on the full and the merged netlist (with 32 kick phases a node) gave the same figure for every source to the printed digit (ring 2.104 ps, pump 0.457 ps, filter resistor 0.430 ps, reference buffer 0.068 ps, divider output 0.047 ps and total 2.207 ps), except the detector at 0.210 against 0.211 ps, and the same white and flicker parts of every group of the ring to four digits.

CPU seconds of ngspice at tt, for the code at commit bc36e0e (full netlist, 32 kick phases a node, 1 ps edge transient) and for the working tree, run one after the other on a lightly loaded machine:

| Part | bc36e0e | working tree |
| --- | --- | --- |
| pump and filter decks | | 1.1 |
| edge transient | | 32.5 |
| seven edge stages | | 67.8 |
| loop side | 217.8 | 101.4 |
| ring: Kvco step, reference, noise deck, kicked run | | 8.8, 49.2, 22.2, 49.8 |
| ring | 347.6 | 130.0 |
| whole budget | 565.4 | 231.4 |

`make noise` itself reported `bench_cpu_s = 241.4` for that run, the model's cold start included. The earlier figures of 161 s for the loop side and 250 s for the ring at bc36e0e were measured on a faster or quieter machine, and scaled by the same ratio of 0.41 the budget takes about 170 CPU seconds a corner there. With other runs sharing the machine about three times over, the working tree took 411 s at tt, 521 s at ss and 455 s at ff. The divider's output stage is the dearest of the edge stages (19 s of the 68 s above), because the operating points of the counter's TSPC stages need source stepping.

`tests/test_noise_budget.py` checks the integration against white phase noise of a known level, the shaping against known loops (N², the low-pass and high-pass sides, a factor of two in N or in the output frequency), the agreement with the model's unity-gain frequency, the reading of `.noise` output (a missing vector or a garbled line fails), the edge jitter from a single-pole density and a known slew, the 4kTR1 check, and the pump's gated density (exactly D for white noise, D² far below the reference, a single pole against a direct sum, a sweep short of the reference fails). `tests/test_noise_ring.py` checks, among the rest, the gains solved from the gate pushes, the ring's Hz/V from a known ISF and gain, the sign between an element's two transfers, and the referral of elements that move the gates as vctrl does, vp alone or vn alone, with known answers.
