# Pulse-swallow divider

The divider turns the VCO clock into `fb` for the detector, dividing by N = 2M + S with M from 5 to 10 and S of 0 or 1, so N runs from 10 to 20. It is three cells of transistors. `prescaler` is a ÷2/3 TSPC stage that runs at the VCO frequency. `mcounter` is a loadable 4-bit down counter on the prescaler output, and it also holds the flip-flop that retimes `fb`. `scounter` is the one-bit swallow counter that asks the prescaler for a ÷3 cycle. In each `fb` period the prescaler divides by 3 for S of its output cycles and by 2 for the other M − S, which gives 3S + 2(M − S) = 2M + S input cycles.

For example, N = 13 is M = 6 and S = 1. The prescaler makes one ÷3 cycle and five ÷2 cycles, so 3 + 10 = 13 input cycles pass between two `fb` rising edges.

## Prescaler

The prescaler is two positive-edge TSPC flip-flops with states q1 and q2. The first flip-flop has the swallow gate merged into its input stage, so its next state is q1 = not (q1 or (q2 and mc)), and the second one copies q1. With `mc` low this reduces to q1 toggling, and the output divides by 2. With `mc` high the state walks 10, 01, 00 and back to 10, which takes three input cycles. The output `out` is q1 through a 4-fin inverter, so it is high for exactly one input cycle in either mode.

`mc` is only looked at in state 01, which is the second input edge after `out` rises. The swallow counter launches `mc` on that same `out` edge, so `mc` has two input cycles to settle (286 ps at 7 GHz) against a path of a few gate delays. In every other state the merged gate ignores `mc`, so `mc` can change freely there.

## Counters

The main counter counts M, M − 1, down to 1 and then reloads M. The reload mux is an AOI22 per bit, selected directly by the registered terminal count `tc`. To keep a decoder out of that path, `tc` is registered one cycle early by decoding count 2, so it is high during count 1. The decrement uses the borrow terms nor(c1, c0) and nor(c2, c1, c0) with their complements from separate NAND gates, so every next-state bit is at most four gates from a flip-flop output.

`fb` is `tc` retimed by one more flip-flop on the prescaler clock, so it is high for one prescaler cycle in each period and its rising edge follows a prescaler edge by a fixed delay. The swallow counter registers `tc` and `s`, so `mc` is high in the first prescaler cycle after each reload when S = 1.

Every flip-flop is the 9-transistor TSPC type, whose output is the inverse of its input at the rising edge. We feed each one the inverted next state, so the stored node carries the true value, and add an inverter where the complement is needed. These nodes are dynamic while the clock is low. The longest hold in normal use is the low phase of the prescaler output in a ÷3 cycle at 2.5 GHz (0.8 ns), which the 2.5 GHz cases of the bench cover at every corner.

## Start-up

There is no reset. Every prescaler state joins its ÷2 or ÷3 loop within two input cycles (state 11 goes to 01). A main counter that wakes up at 0 or 1 without `tc` wraps to 15 and counts down, so any state reaches count 2 within 15 prescaler cycles and then reloads. `tc`, `fb` and `mc` are single flip-flops that follow the counter. From the DC operating point the first `fb` edge came within two input cycles in every case of the bench, and every period after it was exact.

## Ports

| Cell | Port | Direction | Description |
| --- | --- | --- | --- |
| `prescaler` | `clk` | in | VCO clock (`osc`), up to 7 GHz |
| `prescaler` | `mc` | in | high for ÷3 |
| `prescaler` | `out` | out | prescaler output, high for one input cycle |
| `mcounter` | `clk` | in | prescaler output, up to 3.5 GHz |
| `mcounter` | `m[3:0]` | in | M, static code from 5 to 10 |
| `mcounter` | `tc` | out | terminal count, to `scounter` |
| `mcounter` | `fb` | out | retimed feedback, to the detector over the long fb net |
| `scounter` | `clk` | in | prescaler output |
| `scounter` | `tc` | in | terminal count from `mcounter` |
| `scounter` | `s` | in | S, static code 0 or 1 |
| `scounter` | `mc` | out | modulus control, to `prescaler` |
| all | `vdd`, `vss` | supply | |

Every driven net carries `cwire` to vss, including the internal nodes of stacked devices. All devices are lvt at 20 nm.

## Bench

`benches/divider.py` builds the chain with the real cells between them. The input clock is a pulse source with 15 ps edges through 50 Ω and two lvt inverters (3 and 8 fins), which stand in for the VCO's osc buffer and drive `clk` with 10·`cwire`. `fb` carries 10·`cwire` and a NAND2 input of the detector (one 2-fin n device and one 2-fin p device). The codes are tied to the rails.

Each case starts from the DC operating point, with no initial conditions. The bench counts the rising edges of `clk` in each `fb` period (from one `fb` rising edge to the next, at half the supply) and judges the first two periods after the first `fb` edge. A period that does not end inside the run counts as wrong. Every N from 10 to 20 is run at 2.5, 5.0 and 7.0 GHz, and `divide_errors` is the number of wrong periods over those 33 cases. If all of them pass, the input steps to 8.5 and then 10 GHz until some N fails, and `fmax_ghz` is the highest step at which every N divided right. A value of 10 means the chain passed the top step. Power and the delay from a `clk` rising edge to the `fb` rising edge that it causes are taken at 4.0 GHz and N = 16, over the two settled periods.

From 3 GHz up, the decks use a 3 ps maximum step. At 4 ps and above, the ff runs stop on a time step too small in the BSIM-CMG evaluation, so a case that stops that way at 3 ps runs again at 1 ps. Below 3 GHz the chain spends most of each cycle holding its nodes, so the maximum step grows with the period (period/50, at most 20 ps). Those runs tighten the charge tolerance to 1e-16 s (`chgtol`, as the oscillator sweep does), which is what lets a 10 or 20 ps step pass the first clock edge. Without it the run stops there with the same time step too small. A long-step run that stops anyway falls back to 3 ps and then 1 ps. At 1.4 GHz and N = 20 this takes 12 s of CPU against 23 s at 3 ps. The decks also set `.option rshunt=1e9 noopiter`, because the dynamic nodes give the solver no DC path (see the notes on the mcounter operating point and on the divider time step).

The cases run in three ngspice processes at a time, on the merged netlist like every run without a seed. The chain has no parallel copies to merge, so its decks are the same as before. A frequency step is run for every N before the bench decides whether to go on to the next step.

## Results

From the schematic, bench `divider` as it stands (tt, ss and ff, one run each):

| Corner | divide_errors | fmax_ghz | power_uw_4ghz | clk_to_fb_ps | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 10 | 19.4 | 39.6 | 527 |
| ss | 0 | 10 | 17.2 | 51.8 | 590 |
| ff | 0 | 10 | 23.5 | 31.5 | 513 |

Every case at every corner divided right, and the first `fb` edge came within two input cycles of the start. The chain still divided right at 10 GHz at all three corners, so the real limit lies above the top step. At ff, 10 of the 11 cases at 2.5 GHz stopped at the 8 ps step and ran again at 3 ps. The CPU time of a run that stops that way is not counted.

### Counts to 11 GHz and code changes

`make blocks` (bench `blocks`, the same chain and loads) counts every N at three inputs: band 0's lowest frequency at the corner rounded down (1.4, 1.0 and 2.1 GHz at tt, ss and ff), 7 GHz and 11 GHz, which lies above the fastest band at ff (10.49 GHz). Every N counted right at all three inputs at tt, ss and ff, so the model's divider has no frequency limit below 11 GHz at any corner. Those counts came from one run for each N and input. The block runs now step the codes through N = 10 to 20 in one run at each input, two periods for each N, and go back to the single runs of this bench for an input where the stepped run miscounts (the block parameters document gives the rule). At ss the stepped runs counted every N right at 1.0, 7 and 11 GHz.

The same runs change the codes while the chain runs at 4.0 GHz, as the logic does. M and S come from the rails through 200 Ω and two inverters and switch together 2 ns after an `fb` rising edge, to 16 and then back to 15 in one run. From 15 to 16 (M 0111, S 1 to M 1000, S 0) the two periods before the switch counted 15, 15 and the two after the next reload counted 16, 16, and from 16 to 15 they counted 16, 16 and then 15, 15 at every corner. The codes crossed mid-supply 21 to 25 ps after their source switched, so the reload sees settled codes with more than 1.7 ns to spare.

A planted fault shows that odd N is covered. The patch in `tests/faults/scounter_mc_stuck_low.patch` wires the input of the mc driver to vdd, so mc is held low. With it applied to a copy of the project, every odd N counted N − 1 at ff (2.1, 7 and 11 GHz), while every even N still counted right, and no run failed. An earlier form of the patch left mc floating (the pull-up's gate on vdd), and its operating point warned of a singular matrix, so the bench stopped instead of giving counts. A fault must move a figure, not stop the run, so the driver's input is the slip we plant.

We also ran a shortened bench once at two crossings of the specification's ranges, outside the corner list. It checks every N at 7.0 GHz, steps to 10 GHz, and measures power and delay at 4.0 GHz. Those decks are the same as the ones the rows above used at 4 GHz and above.

| Crossing | divide_errors at 7 GHz | fmax_ghz | power_uw_4ghz | clk_to_fb_ps |
| --- | --- | --- | --- | --- |
| ss devices, 0.665 V, −40 °C, passives +20% | 0 | 10 | 15.4 | 45.0 |
| ff devices, 0.665 V, 125 °C, passives −20% | 0 | 10 | 20.9 | 38.9 |

The divider has no ideal resistor or capacitor of its own, so a crossing of passives against devices only moves the bench's 50 Ω source resistor, and we did not run it.

The bench takes longer than the 8 CPU minutes a corner that it was planned for (510 to 590 s). One case costs about 0.2 s of CPU a simulated input cycle at 7 GHz and 0.3 s at 1.4 GHz with the longer step. The BSIM-CMG evaluation of about 215 devices sets this, and the 3 ps step cannot be made longer above 3 GHz.

## Sign-off deck at N = 17

Bench `divide_ratio` is a plain ngspice deck (`benches/divide_ratio.sp`) that signoff runs at every corner, and its row divide_ratio_17 holds the ratio to 16.99 to 17.01. The deck takes well under a minute, so the planted fault scounter_mc_stuck_low is judged on it instead of rerunning the whole of bench model.

The chain is set to N = 17 (M = 8 and S = 1, the codes tied to the rails) and clocked at 4.25 GHz, which is where the loop runs it. The clock is a pulse with 15 ps edges through 50 Ω (times rspread) into inverters of 4 and 8 fins, the sizes of the vco cell's osc buffer, and osc carries 11 `cwire`. Each block is loaded as in the loop. `pout` drives both counters, `tc` drives `scounter`, `mc` drives the prescaler, and `fb` carries 10 `cwire` and the detector's input inverter on `fb` (2 fins). The output buffer's input, which also hangs on osc in the loop, is left out, as in bench divider.

The run starts from the DC operating point and lasts 9 ns at a 3 ps maximum step. `ratio_17` is the second `fb` period (from the second rising edge to the third, at half the supply) times 4.25 GHz. The first period is not used, because its first edge still carries the DC start and lands up to 2.3 ps early. The deck sets `rshunt=1e8` rather than 1e9 and tightens `chgtol` to 1e-16. The notes "divider deck: first fb period long at ss", "divider deck: operating point at ss" and "divider deck: time step too small at ff" give the reasons.

The figures below are from the schematic (working tree on top of bc36e0e), run outside sign-off at all four corners and through `signoff sim` at tt and ss, which gave the same values. The fault column comes from a copy of the project with `tests/faults/scounter_mc_stuck_low.patch` applied and the netlists rebuilt.

| Corner | ratio_17 | With the fault | CPU of a run, clean or with the fault (s) |
| --- | --- | --- | --- |
| tt | 17.00000 | 16.00000 | 18 to 30 |
| ss | 17.00000 | 16.00000 | 19 to 34 |
| ff | 17.00000 | 16.00000 | 27 to 35 |
| ss_wire2 | 17.00000 | 16.00000 | 28 |

The CPU times were taken on a machine shared with other runs (load 12 to 14 on 8 cores), where one deck varied by up to a factor of 2 between runs. A settled period is exact to the printed digits, so the window of ±0.01 (2.4 ps on a 4 ns period) leaves room for the step and nothing for a miscount, which moves the ratio by 1.

A second odd N and an even one would have cost more than the deck itself. With N = 11 at 2.75 GHz and N = 20 at 5.0 GHz beside N = 17, three chains in one 5 ns deck took 67 CPU seconds at tt, two chains (17 and 20) took 25.5 s and N = 17 alone 9 s. The deck keeps the one chain. Bench model still counts every N from 10 to 20 at three inputs.
