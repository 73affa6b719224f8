# Ring drift over temperature and supply

The ring's frequency at a fixed band and control voltage moves with the die temperature and with the supply. Tracking keeps a lock by stepping the band when vctrl reaches a vwin threshold, so what matters is how far the ring moves at those thresholds. We therefore measure every band at two control voltages, 0.275 and 0.725 of the corner's VDD, which are the vwin thresholds. The control voltage is set in volts at the corner's VDD and stays there while the supply moves, as the loop filter would hold it.

At each corner the ring is measured at its own point, at the other two of −40, 25 and 125 °C (at the corner's VDD) and at the other two of 0.665, 0.7 and 0.735 V (at the corner's temperature). Every figure is a ratio to the corner's own point at the same band and control voltage, and these ratios are what the model uses.

## Measurement

`scripts/drift.py` runs on the merged netlist of the nominal part. The ring drives the loop's own load (prescaler, output buffer with the clock-tree stub and the long osc net), and the load cells sit on the ring's supply, so a supply change moves the whole tile. The temperature is the `.temp` line of the corner's header.

Each run steps through one group of bands (0 to 5, 6 to 10 or 11 to 15) from the top down, switching the band lines with PWL sources. A band is read over two rising-edge periods, because the prescaler loads the ring differently on alternate cycles. The first band of a run settles for two cycles, and every later band for one. The corner's own point runs first, with windows sized from the corner's low frequency estimate. The other points then size their windows from the frequencies just measured at the own point, with room for a part 15% slower. The slowest point seen so far is ss at −40 °C and 0.275 VDD, 13.2% below its own point. A run in which a band's edges fall outside its window is repeated once with every window doubled.

That makes 10 points of three runs each per corner. In sign-off the blocks bench runs them with one job inside its corner, and writes the result into the corner's model parameters under `drift`. On its own, `python3 scripts/drift.py CORNER` writes `build/run/drift/CORNER/drift.json` with the ratios and every frequency.

| Key | Contents |
| --- | --- |
| `temps_c` | −40, 25, 125 |
| `supplies_v` | 0.665, 0.7, 0.735 |
| `vctrl_ratios` | 0.275, 0.725 |
| `temp_ratio[band][control][temp]` | f(T) / f(corner temperature), at the corner's VDD |
| `supply_ratio[band][control][supply]` | f(V) / f(corner VDD), at the corner's temperature |

## Use in the model

The model multiplies the ring's table F(band, vctrl) by a temperature ratio and a supply ratio. Each ratio is linear between the measured temperatures or supplies and held beyond them. In vctrl it is linear between the two control voltages (0.275 and 0.725 times the corner's VDD, in volts) and held below and above. Temperature and supply are applied as a plain product, because the runs move only one of them at a time, so the model has no term for their interaction.

For example, take tt, band 8, locked at vctrl = 0.35 V. That is halfway between 0.1925 and 0.5075 V, so the ratio at 125 °C is the mean of 1.0643 and 1.0375, and the model runs the ring 5.09% faster at 125 °C than at 25 °C.

## Results

From the schematic, `python3 scripts/drift.py tt`, `ss` and `ff` on the working tree of commit 691e183. The spans are f(125 °C) / f(−40 °C) − 1 at the corner's VDD and f(0.735 V) / f(0.665 V) − 1 at the corner's temperature.

| Corner (own point) | vctrl (V) | Band | f at own point (GHz) | −40 to 125 °C | 0.665 to 0.735 V |
| --- | --- | --- | --- | --- | --- |
| tt (25 °C, 0.7 V) | 0.1925 | 0 | 1.478 | +12.4% | +6.6% |
| | | 8 | 3.459 | +10.7% | +5.1% |
| | | 15 | 7.008 | +4.4% | +2.6% |
| | 0.5075 | 0 | 1.903 | +7.7% | +5.4% |
| | | 8 | 4.498 | +6.3% | +4.0% |
| | | 15 | 9.017 | +0.3% | +2.0% |
| ss (125 °C, 0.665 V) | 0.1829 | 0 | 1.083 | +15.2% | +5.2% |
| | | 8 | 2.750 | +14.3% | +4.0% |
| | | 15 | 6.262 | +6.5% | +2.2% |
| | 0.4821 | 0 | 1.353 | +10.2% | +4.3% |
| | | 8 | 3.483 | +9.7% | +3.1% |
| | | 15 | 7.796 | +2.4% | +1.6% |
| ff (−40 °C, 0.735 V) | 0.2021 | 0 | 2.176 | +9.5% | +7.4% |
| | | 8 | 4.576 | +7.5% | +5.7% |
| | | 15 | 7.964 | +3.1% | +2.9% |
| | 0.5329 | 0 | 2.852 | +5.1% | +6.5% |
| | | 8 | 6.034 | +3.3% | +4.9% |
| | | 15 | 10.446 | −1.1% | +2.8% |

The ring speeds up with temperature at every corner, and most at the low control voltage and in the low bands. The tilt across the window is large. At ss, band 8 gains 14.3% from −40 to 125 °C at 0.275 VDD and 9.7% at 0.725 VDD, which is why the model interpolates in vctrl instead of using one mid-range figure. The supply span is 1.6 to 7.4%, larger at ff and at the low control voltage.

The ngspice CPU time per corner was 161.8 s at tt, 179.5 s at ss and 166.1 s at ff, on a shared 8-core machine with a load of about 6. The ss figure includes one run repeated at a 2 ps step after a time step too small at 8 ps.

`doc/vco_drift.png` shows every band at both control voltages, drawn by `python3 scripts/plot_drift.py` from the three runs above.

![Ring drift](vco_drift.png)

## Supply sensitivity of the output

`python3 -m noise.supply --corner CORNER` locks the model at N = 20 from a cold start, measures the ring at the lock point at the corner's VDD and 10 mV either side, and takes the peak edge-time deviation at 5.0 GHz through the closed loop. Only the ring and its load see the ripple. The pump, filter, divider and reference sit on an ideal supply. These figures are from the schematic, on the working tree of commit 691e183, with the model parameters in the tree.

| Corner | Band, lock vctrl | Supply gain, measured | From the drift ratios | 1 MHz | 10 MHz | 100 MHz |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10, 0.3695 V | 2.48 GHz/V | 2.75 GHz/V | 3.07 ps/mV | 6.62 ps/mV | 0.84 ps/mV |
| ss | 12, 0.3109 V | 2.29 GHz/V | 2.21 GHz/V | 3.75 ps/mV | 6.18 ps/mV | 0.76 ps/mV |
| ff | 7, 0.4064 V | 2.41 GHz/V | 3.06 GHz/V | 2.09 ps/mV | 6.77 ps/mV | 0.84 ps/mV |

The deviation is largest at 10 MHz, near the loop's unity-gain frequency (11.7 to 12.0 MHz), where the loop no longer removes the ring's phase but does not yet filter it. At 1 MHz the loop takes out 95 to 97% of the free-running figure, and at 100 MHz it passes the ring's own deviation with 4 to 9% of peaking.

The gain from the drift ratios runs 11% high at tt and 27% high at ff, for two reasons. The supply span is not linear in vctrl. At tt, band 10 moves 4.51% from 0.665 to 0.735 V at 0.275 VDD and 3.49% at 0.725 VDD, but only 3.62% at 0.5 VDD (`python3 scripts/drift.py tt` at commit fd50582), so the straight line between the window edges sits above the middle of the range. At ff the corner's 0.735 V is the top drift supply, so the ratios give the slope from 0.7 to 0.735 V, and the ring's supply gain falls as the supply rises. The model's supply steps therefore move the ring up to a quarter more than the transistors do near mid-range, which errs towards more drift in the tracking cases.

## Earlier band-8 figures

The design review (item R13) quotes an earlier measurement of band 8 at vctrl 0.35 V, and its ss and ff rows disagree with the corners' own tables. At 0.7 V and 125 °C the ss row gives 3.995 GHz, where `python3 scripts/drift.py ss` at commit fd50582 (vctrl 0.3325 V, from the schematic) measured 3.170 GHz. At 0.7 V and −40 °C the ff row gives 3.900 GHz, where the ff run at fd50582 (vctrl 0.3675 V) measured 5.186 GHz. The present runs bracket both figures (ss 2.810 and 3.545 GHz at 0.183 and 0.482 V, ff 4.468 and 5.927 GHz at 0.202 and 0.533 V), so a control voltage 18 mV away cannot explain a gap of 20 to 30%. We have not found the cause. The review's supply gain of 2.3 to 3.9 GHz/V is superseded by the runs in this document.
