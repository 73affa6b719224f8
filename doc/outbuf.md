# Output buffer and clock-tree stub

The output buffer (cell `outbuf`) takes the ring's clock from the VCO's osc buffer, gates it with oe, and drives the clock-tree stub that stands for the tile's clock tree. Its job is to keep the duty cycle that the ring makes, to start and stop the clock without a runt pulse, and to give the tree clean edges. It is a flat xschem schematic of lvt devices. The stub is hand-written SPICE (`spice/clock_stub.sp`).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| in | input | Clock from the VCO's osc buffer (a long net, 10 cwire in the loop deck) |
| oe | input | Output enable, a static CMOS level from the logic. High passes the clock, low holds out low |
| out | output | Clock into the stub |
| vdd, vss | supply | |

The stub is `.subckt clock_stub in vdd vss`, placed on out.

## How it works

### Input stage

The clock reaches the first inverter (N1, N2) through a 20 fF series capacitor (C1), and a 100 kOhm resistor (R1) from the inverter's output back to its input sets the bias. With no clock the input sits exactly at the inverter's own trip point. With a clock, R1 holds the average of node a at the average of node b, so the crossing point follows the inverter and not the absolute level of in. An offset in the input stage or a DC shift on the osc net therefore does not move the crossing. The bias time constant is about 2 ns, so the stage needs about 8 ns to centre on a clock after it starts.

A side effect is that the stage pulls an unbalanced input towards 50%. If in has 45% duty, the average of b is 55% of the supply, R1 lifts a by the same amount, and the crossing moves down the edges. At 5.0 GHz with our bench's edges the buffer turns 45% into 46.4% and 55% into 54.0% (tt), a slope of about 0.76. This helps the duty row, since a ring error is reduced rather than copied.

### Gate

oe is asynchronous to the output clock, so the gate is a negative-edge flip-flop followed by a NAND. The master latch (N11 to N20) is open while ckl is high and closes on the falling clock edge. The slave (N21 to N30) is open while ckl is low and hands the sampled value to en during the low phase, when the NAND output is held high anyway. en is therefore stable over every high phase, and every pulse that leaves the gate is a whole clock pulse. A single latch open while the clock is low would also work, but an oe edge landing just before the rising clock edge would then meet the AND gate half-resolved. With the master in front, a marginal sample has half a period to resolve before it reaches the NAND.

A change of oe takes effect at the first rising edge after the next falling edge, so the first pulse comes within two cycles after oe rises, and the last pulse ends within two cycles after oe falls. The latch clocks (ckl, ckbl) come from b through their own small inverters to keep them off the main clock path. N6 has two fins against one in N5, so at DC ckl sits low and the latches hold (see the note on the DC point).

Note that the gate needs a running clock to change state. In the loop this is always the case, because the ring runs from power-up and is only parked, never stopped.

### Driver and stub

The NAND (N31 to N34) and three inverters (N35 to N40) drive out, in-phase with in. The final inverter is 4 x 12 fins, which gives out a 5 ps edge into the stub.

The stub is 100 um of M6 at 11.86 ohm/um and 0.176 fF/um, the per-layer values of the OpenROAD flow's ASAP7 platform, split into three pi sections (1.19 kOhm and 17.6 fF in all, both scaled by the corner's spread). It ends in four inverters of 2 fins each, with a wire load on each output. Node sink, at the inverters' inputs, is where duty and edges are measured. An M5 route was tried first and was too slow (see the note on stub edges).

### Duty cycle and matching

Rise and fall delays must match along the whole path, because 1% of duty at 5.0 GHz is only 2 ps. The stages are sized in pairs with the same p/n ratio so that each stage's skew is cancelled by the next one. Where the fanout differs, the ratio was adjusted by simulation (5 p to 4 n fins in N35 and N36, a 5-fin n stack against 4 p fins in the NAND). The remaining skew from in to sink is below 0.1% of duty at tt, ss and ff.

The specification gives every device the same 10 mV threshold offset whatever its size, so each device on the clock path is built from 4 or 5 repeated instances whose offsets average. The latches are single devices, because their timing has half a period of slack.

## Results

From bench `outbuf` (schematic). The clock into in comes from a 20 ps pulse through 1 kOhm and two inverters, on a 10 cwire load. Duty is averaged over 10 cycles after 8 ns of settling. Power is that of outbuf and the stub together.

| Figure | tt | ss | ff | ss_wire2 | Target |
| --- | --- | --- | --- | --- | --- |
| duty_pct at 5.0 GHz (%) | 50.15 | 49.96 | 50.29 | 49.68 | 45 to 55, aim 50 ±1 |
| duty at the input in (%) | 50.17 | 49.90 | 50.34 | 49.24 | |
| duty at 2.5 GHz (%) | 50.10 | 49.99 | 50.16 | 49.81 | |
| delay_ps, in to sink | 37.3 | 51.3 | 27.7 | 56.7 | |
| edge_2080_ps, slower of rise and fall | 17.6 | 26.4 | 11.6 | 26.6 | below 25 at tt |
| power_uw_4ghz | 69.1 | 67.5 | 73.5 | 70.7 | 1000 or less at tt |
| duty_in45_pct | 46.35 | 46.50 | 46.20 | 47.03 | |
| duty_in55_pct | 53.95 | 53.42 | 54.37 | 52.32 | |
| runt_pulses | 0 | 0 | 0 | 0 | 0 |

The gate run toggles oe every 5 cycles, a sixteenth of a period later each time, so rising and falling oe edges together land on 16 phases of the 5.0 GHz clock. A runt is any high or low time at out or at sink shorter than 40% of a period, and the shortest seen at any of the four corners was 98.5 ps. The bench also fails if the sink keeps pulsing 3 cycles after oe falls or stays quiet 3 cycles after it rises.

At ss the edges at the sink are 26.4 ps rise and 24.2 ps fall, which is the wire's RC at +20% spread and not the driver. The 25 ps aim applies at tt.

## Sign-off deck

Bench `buffer_duty` is a plain ngspice deck (`benches/buffer_duty.sp`) that signoff runs at every corner. Its rows, buffer_duty_low and buffer_duty_high, hold the duty at `clk_out` of the nominal part to 45 to 55%. The deck takes seconds, so the planted fault outbuf_pullup_fins is judged on it. That fault used to rerun bench duty (ring, buffer and ten seeds) at three corners.

The deck drives osc the way the ring does. A 5.0 GHz pulse with 25 ps edges goes through 1 kOhm (times rspread) into two inverters of 4 and 8 fins, the sizes of the vco cell's osc buffer. osc carries the loop's own load, which is 11 cwire (the vco cell's own wire and the long net's ten) and the prescaler with mc low. The buffer has oe high and drives the stub. The `.ic` line starts node a low together with osc, so the coupling capacitor begins near its running charge as in the duty bench, and it holds mb low to pick the latch's state at DC. The run lasts 20 cycles at a 2 ps maximum step. The duty is the high time at half the supply over the ten whole cycles from the first rising edge after 1.6 ns. osc rises at the start of each period, so `clk_out` is low at 1.6 ns. If it were high there, each rise would be paired with the fall before it, and the duty would come out negative and fail the row. The measurements sit in the control section, because batch mode repeats netlist `.meas` lines after it (note "decks: netlist .meas lines run again after the control section").

The figures below are from the schematic (working tree on top of bc36e0e), run outside sign-off at all four corners and through `signoff sim` at tt and ss, which gave the same values. The fault column comes from a copy of the project with `tests/faults/outbuf_pullup_fins.patch` applied and the netlists rebuilt.

| Corner | duty_pct (%) | With the fault (%) | CPU of a run, clean or with the fault (s) |
| --- | --- | --- | --- |
| tt | 50.34 | 44.98 | 5 to 10 |
| ss | 50.28 | 39.78 | 11 |
| ff | 50.40 | 47.42 | 6 to 11 |
| ss_wire2 | 49.89 | 39.99 | 5 to 10 |

The CPU times were taken on a machine shared with other runs (load 12 to 14 on 8 cores), and the same deck varied by up to a factor of 2 from run to run. Bench duty took 209, 221 and 268 CPU seconds at tt, ss and ff in the sign-off run at 7e72dd7.

With the fault the row fails at tt, ss and ss_wire2 and holds at ff. At ss and ss_wire2 the duty falls more than 5 points below the limit. At tt it misses by only 0.02 points, which is too thin to rely on, so it is the slow corners that catch the fault.

The deck reads about 0.2 points above bench outbuf (50.15% at tt) and above the nominal part of bench duty (50.14%). Run for 8 ns before its ten cycles, the same deck gives 50.39% at tt. With bench outbuf's drive (2 and 4 fins, 20 ps edges, 10 cwire, no prescaler) it gives 50.20%. So 0.05 points of the difference come from the shorter settling and the rest from the ring-like drive and the prescaler on osc. At tt a 1 ps maximum step gave 50.38% and a 4 ps step 50.40%.

## Not covered here

The mismatch run with fixed seeds belongs to the duty bench, which puts the ring in front of this buffer. The buffer was not run at the crossings of the corners (slow and cold, fast and hot at low supply).
