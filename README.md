# awake-tile

awake-tile is the clock PLL of an accelerator's compute tile. It is an integer-N charge-pump PLL that multiplies a
250 MHz reference by N = 10 to 20, so the tile clock runs from 2.5 to 5.0 GHz in 250 MHz steps. The design is on the
ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C, pre-layout. What sets it apart is the divider, a
pulse-swallow chain on transistors: a ÷2/3 TSPC prescaler at the oscillator frequency, a main counter M from 5 to 10
and a one-bit swallow counter S, giving N = 2M + S.

```
 ref_in ─► refbuf ─► pfd ══► cp ──┬── vctrl ──► vco (3-stage ring, 15 band lines) ──► outbuf (oe) ─► clock-tree stub
                       ▲         │    │                     │
                       │      dump ◄ ugb   lpf   vforce     └──► prescaler ÷2/3 ──► mcounter (M) ──► fb
                       └─────────────────────────────────────────── fb ◄── scounter (S) ─► mc
 bias ─► icp_ref ─► cp
```

Each leaf block is an xschem schematic in `xschem/`, netlisted at build time. The loop above them is written
directly in SPICE, in `spice/pll.sp`. The logic in `rtl/` is SystemVerilog clocked by the reference: a register
block, a start-up sequencer, a counting band search from the slowest band up, a two-point gain measurement that sets
the pump trim, and lock and loss-of-lock detection (see `doc/logic.md`). The real-number model in `model/` wraps
that RTL in Verilator with each analog block as its equation, on parameters that `make blocks` measures on the
transistor schematics at a corner (see `doc/model.md` and `doc/blocks.md`). The transistor loop runs from preset
band and trim codes; cold start, calibration and relock run in the model.

## Results

Every figure is from the transistor schematics in ngspice (nothing is drawn or extracted), from the sign-off run in
CI unless the table says otherwise. The datasheet in `doc/` gives every figure with its run.

| Row | Limit | tt | ss | ff | Bench and run |
| --- | --- | --- | --- | --- | --- |
| lowest band (GHz) | at most 2.5 | 1.489 | 1.087 | 2.201 | vco, schematic |
| highest band (GHz) | at least 5.0 | 8.932 | 7.844 | 10.275 | vco, schematic |
| worst adjacent overlap (%) | at least 8 | 13.35 | 9.83 | 16.16 | vco, schematic |
| locked | 1 | 1 | 1 | 1 | loop, settling and ten-cycle runs, schematic |
| static phase error (ps) | ±30 | −1.25 | +1.82 | −2.22 | loop, settling run, schematic |
| reference spur at 4.0 GHz (dBc) | at most −32 | −74.8 | −67.5 | −92.9 | loop, settling run, schematic |
| power at 4.0 GHz (mW) | at most 20 at tt | 0.82 | | | loop, ten-cycle run, schematic |
| whole loop on transistors | | locked, 3.99998 GHz, +0.21 ps, −89.3 dBc, 0.82 mW | | | `make loop CORNER=tt`, outside CI, 2692 CPU s |
| duty, bandwidth, phase margin, relock, jitter, model agreement, logic | see limits | pending | pending | pending | not built yet, listed in `signoff/pending` |

The settling run keeps the detector, pump, buffer, bias, filter and forcing switches on transistors and uses an
oscillator and divider fitted to the corner's own oscillator sweep. The ten-cycle run has every cell on transistors.
The real-number model, the jitter budget, the duty bench and the logic are not built yet, so no figure here comes
from a model.

## Getting started

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, Verilator 5, Icarus Verilog, Yosys with
read_slang, Python 3.11 with numpy 2, pytest and matplotlib, the ASAP7 models under `$PDK_ROOT/asap7`, and
`signoff`, the sign-off command that judges every row of the specification. `.ci/run` installs the Python packages
and checks that the rest is there.

| Command | What it does |
| --- | --- |
| `make loop CORNER=tt` | the whole loop on transistors at N = 16 from a phase error: frequency, static phase error, reference spur (45 to 70 CPU minutes) |
| `make blocks CORNER=ff` | benches the oscillator bands and gain, the pump, the detector, the forcing taps, the divider and the buffer, and writes `model/params/ff.json` |
| `make model CORNER=ff` | the model on those parameters: the settling run's phase and frequency steps, a cold start at every N from 10 to 20, and every in-band N change |
| `make logic` | the logic's self-checking bench around the model at tt, ss and ff, and the Icarus reset test |
| `make rtl-check` | Yosys synthesis of `rtl/` with no latch |
| `make test` | unit tests, `make rtl-check`, then `signoff run signoff/pll.toml` on every corner |
| `make sim BENCH=vco CORNER=ss` | one bench at one corner (vco, loop, model, blocks, startup, pfd, pump, divider, outbuf), with its decks and logs in `build/run/` |
| `make figures` | `doc/signoff_figures.md` from the last sign-off run |

## Sign-off

`signoff run signoff/pll.toml` runs the benches at the typical, slow and fast corners and at the slow corner with
doubled wire loads, and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row, cell and
fault that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells, one schematic each, and the device symbols |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | the real-number model of the analog blocks and its top, and the block parameters of tt, ss and ff (generated by `make blocks`) |
| `spice/` | the loop, the clock-tree stub and the behavioural blocks of the settling run |
| `benches/` | the benches (plain ngspice decks written by Python command benches) |
| `scripts/` | measurement code, the ngspice runner, the local corner runner, plot generators |
| `tests/` | unit tests, the logic's development testbench and reset test (`tests/rtl/`), planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, block notes and design failure notes |
