# Reference buffer and phase-frequency detector

The reference reaches the detector through `refbuf`, two lvt inverters (2 and 4 fins) that turn the edge coming from its 200 Ω source into a clean CMOS edge on the long `ref` net (8 ps from 20 to 80% at tt). The buffer is non-inverting, so the detector sees the reference rising edge as a rising edge.

`pfd` is the classic tri-state detector built from NAND gates. Each input is inverted first, because the NAND form triggers on a falling input. On each side a NAND2 (`up_trig`) arms on the input edge, a cross-coupled NAND2 pair (`up_hold`, `up_clear`) remembers that the edge has been seen until the input returns, and a NAND3 produces the active-low output `up_low`. The 4-input NAND `reset` fires once both sides have seen their edge. It drives a delay chain, and the delayed `reset_late` clears both sides. The dn side is the same circuit on `fb`, device for device.

For example, when ref leads fb by 20 ps, `up` rises a few gate delays after the ref edge and `dn` rises 20 ps after `up`. Both fall together when `reset_late` arrives, so `up` is 20 ps wider than `dn`. In lock both pulses are about 76 ps wide at tt, and they overlap exactly, so the pump's up and down currents cancel.

## Reset delay

The chain from `reset` to `reset_late` keeps both outputs high long enough for them to reach the rails and switch the pump fully, which removes the dead zone. Its delay must stay between 40 and 80 ps at tt, ss and ff. A plain lvt inverter changes delay by about 1.9 times from ff to ss, which leaves almost no margin in that window, so we build the chain from three slvt inverters stacked three high with 5 fins each, followed by a 3-fin rvt driver. Stacked slvt devices that mostly drive their own gate load spread least over the corners (about 1.6 times from ff to ss), and the 5-fin width keeps the per-node `cwire` a small part of the load. The rvt driver trims the total to the middle of the window.

## Complementary outputs

The pump steers its currents with `up` and `upb`, and `dn` and `dnb`, so each pair must cross at the same time. `upb` is `up_low` through two inverters, and `up` is `up_low` through a 1-fin pass gate (always on) and one inverter, so both paths have two stages. The pass gate stands in for the first inverter. The complement inverters are sized 1n/2p and 2n/3p fins to match the true path within about 2 ps on both edges at every corner.

## Ports

| Cell | Port | Direction | Description |
| --- | --- | --- | --- |
| `refbuf` | `ref_in` | in | reference from its source |
| `refbuf` | `ref` | out | buffered reference, to `pfd` over the long ref net |
| `pfd` | `ref` | in | reference edge |
| `pfd` | `fb` | in | feedback edge from the divider |
| `pfd` | `up`, `upb` | out | asserted when ref leads fb, and its complement |
| `pfd` | `dn`, `dnb` | out | asserted when fb leads ref, and its complement |
| both | `vdd`, `vss` | supply | |

Every driven net in both cells carries `cwire` to vss, including the internal nodes of stacked devices.

## Testbench

The bench `pfd` drives `ref_in` from a 250 MHz pulse source with 30 ps edges through 200 Ω, with 10·`cwire` on `ref_in` and on `ref`. The feedback comes from a PWL source with 30 ps edges through 200 Ω and two lvt inverters (2 and 4 fins), which stand in for the divider's output flip-flop and give `fb` a 7.6 ps edge (20 to 80%), with 10·`cwire` on `fb`. The outputs drive the real pump: `cp` at code 31 with cp_en high, with `bias` and `ugb` beside it, vctrl held at VDD/2 through 10 Ω, and `cwire` on each of `up`, `upb`, `dn` and `dnb` for the wire between the cells. The pump has its own supply, so the detector's power stays separate. The detector and buffer have their own supply, which gives their power.

A short first run measures how far the two input paths differ at the detector (0.4 ps at tt), and the sweep shifts `fb` by that amount, so every offset is referred to the 50% crossings of `ref` and `fb` at the detector inputs. The sweep then holds each fb-minus-ref offset of −200, −100, −50, −20, −10, −5, 0, 5, 10, 20, 50, 100 and 200 ps for two cycles after one warm-up cycle. Widths are taken at VDD/2. A last run puts `fb` at 240 MHz, starting 2.5 ns behind ref and slipping past a whole period, and checks that `up` stays dominant.

| Figure | Meaning |
| --- | --- |
| `reset_ps` | mean width of `up` and `dn` at zero offset |
| `reset_delay_ps` | falling `reset` to falling `reset_late`, at zero offset (40 to 80 ps wanted) |
| `updn_mismatch_ps` | `up` width minus `dn` width at zero offset |
| `gain_error_pct` | worst \|(up − dn) − offset\| over \|offset\| from 10 to 200 ps, in percent of the offset |
| `skew_ps` | worst crossing mismatch of `up` against `upb` and `dn` against `dnb`, over the whole sweep |
| `power_uw` | `pfd` and `refbuf` supply power at zero offset |
| `freq_detect_ok` | 1 when, with `fb` at 240 MHz, `up` is high at least 25% of the run longer than `dn` |

The simulation starts from zero node voltages (`uic`), because the operating point with the pump attached reports a singular matrix before gmin stepping recovers it. The bench runs at a 1 ps maximum step on the merged netlist. The block runs take the detector's reset time from the same deck at 2 ps (see the block parameters document), where the overlap at ss came out 0.05 ps wider than at 1 ps.

## Results

From the schematic, bench `pfd` (`make sim BENCH=pfd CORNER=C`), one run per corner, with the outputs loading a real `cp` at code 31. The ss_wire2 column is from an earlier run with the lighter load of two 4-fin nmos gates on each output and has not been rerun. It is the stretch case with every wire load doubled, where the reset delay kept 2.3 ps of margin to 80 ps.

| Figure | tt | ss | ff | ss_wire2 (lighter load) |
| --- | --- | --- | --- | --- |
| `reset_ps` | 74.41 | 98.08 | 59.84 | 112.90 |
| `reset_delay_ps` | 53.29 | 69.92 | 43.01 | 77.67 |
| `updn_mismatch_ps` | −0.206 | −0.402 | −0.144 | −0.159 |
| `gain_error_pct` | 2.63 | 1.11 | 1.29 | 2.24 |
| `skew_ps` | 2.13 | 2.89 | 1.73 | 2.76 |
| `power_uw` | 3.79 | 3.37 | 4.67 | 3.63 |
| `freq_detect_ok` | 1 | 1 | 1 | 1 |

With the lighter load the same bench gave reset_ps 76.07, 100.08 and 61.23 and skew_ps 1.15, 1.99 and 1.22 at tt, ss and ff. The real pump's steering gates slow the outputs a little, so the pulses are about 2 ps shorter at the pump and the complements about 1 ps further apart.

In the run with the lighter load the gain error was largest at +10 ps, where the two pulses still overlap and the difference of the widths came out 0.36 ps larger than the offset at tt, and there was no dead zone: 5 ps of offset still gave 5.3 ps of difference. With the pump as the load the worst gain error at tt is 2.6% of the offset.

The mismatch figure is close to zero because the feedback stand-in matches `refbuf` stage for stage, so both detector inputs see the same edge. Mismatch between devices (10 mV sigma per device) is not simulated here, and neither are the crossings of the corner ranges (slow and cold, fast and hot at low supply). Both are still to be run.
