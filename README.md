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
 bias ─► icp_ref ─► cp          vctrl ──► vwin (window comparators) ──► vhi, vlo to the logic
                                vctrl ◄── vpreset (16-tap DAC) ◄── preset, code from the logic
```

Each leaf block is an xschem schematic in `xschem/`, netlisted at build time. The loop above them is written
directly in SPICE, in `spice/pll.sp`. The logic in `rtl/` is SystemVerilog clocked by the reference: a register
block, a start-up sequencer, a counting band search from the slowest band up, a two-point gain measurement that sets
the pump trim, lock and loss-of-lock detection, a calibration stored for every N, and band tracking on the window
comparators (see `doc/logic.md`). The loop holds lock while the tile's temperature and supply move: `vwin` watches
vctrl against 0.725 and 0.275 VDD (`doc/vwin.md`), the logic steps the band by one when vctrl nears an edge, and a
retune to a calibrated N presets vctrl through `vpreset` (`doc/vpreset.md`) to the point its stored counts predict.
The ring's drift with temperature and supply is measured for every band (`doc/drift.md`). The real-number model in `model/` wraps
that RTL in Verilator with each analog block as its equation, on parameters that `make blocks` measures on the
transistor schematics at a corner (see `doc/model.md` and `doc/blocks.md`). The transistor loop runs from preset
band and trim codes; cold start, calibration and relock run in the model.

## Results

Figures from the sign-off run in CI on a clean clone of commit b017e0b (`.ci/run` with an empty HOME), which ended
SIGNOFF PASS: every specification row at tt, ss and ff with the fixed mismatch seeds, our own rows at every corner,
and all five planted faults caught. The analog rows come from the transistor schematics in ngspice, the loop
dynamics and jitter from the real-number model and the noise budget on blocks simulated at the same corner. Where
the fixed mismatch seeds 1 to 10 (10 mV sigma threshold offset on every device) are judged too, the nominal figure
comes first and the worst seed second. Nothing is drawn or extracted. `doc/signoff_figures.md` gives every judged
value of the run and `doc/cpu_time.md` each bench's CPU time. The datasheet in `doc/` names the run behind each of
its figures.

| Row | Limit | tt | ss | ff | Bench and source |
| --- | --- | --- | --- | --- | --- |
| lowest band (GHz) | at most 2.5 | 1.335; 1.425 | 0.988; 1.039 | 1.922; 2.078 | vco, schematic |
| highest band (GHz) | at least 5.0 | 7.983; 7.353 | 7.031; 6.567 | 8.978; 8.131 | vco, schematic |
| worst adjacent overlap (%) | at least 8 | 13.67; 11.84 | 9.88; 8.73 | 16.23; 13.97 | vco, schematic |
| relock, worst in-band N change (ns) | at most 500 | 256 | 328 | 176 | model |
| bandwidth (MHz) | 8 to 16 | 9.96 to 13.92 | 9.78 to 13.52 | 10.22 to 14.68 | model, every N, in-band change and seed's pump |
| phase margin, worst (°) | at least 50 | 62.1 | 61.0 | 60.9 | model |
| jitter, 1 to 125 MHz at 5.0 GHz (ps rms) | at most 4 (stretch 3) | 2.1 | 2.8 | 1.7 | model estimate from .noise and the ring's impulse sensitivity, device noise on an ideal supply |
| locked | 1 | 1 | 1 | 1 | loop, settling and ten-cycle runs and divider check, schematic |
| static phase error (ps) | ±30 | +0.73; +14.09 | +2.51; −10.03 | −1.76; +12.36 | loop, settling run with vwin and vpreset on vctrl; zero-charge offset of each seed; schematic |
| reference spur at 4.0 GHz (dBc) | at most −32 | −73.3; −62.0 | −67.1; −58.3 | −68.9; −68.2 | loop, schematic |
| duty at 5.0 GHz (%) | 45 to 55 | 47.32 to 52.47 | 47.93 to 52.38 | 47.72 to 53.31 | duty, seeds 1 to 10, schematic |
| power at 4.0 GHz (mW) | at most 20 at tt | 1.640 | | | loop, ten-cycle run in band 10, the loop bench's preset, schematic; a part calibrated at N = 16 runs band 9 at a higher vctrl and draws more (1.861 mW in the same run with band 9 set, at 708e621 outside CI) |
| model against transistors, phase step (%) | at most 20 | 3.14 | 9.39 | 6.91 | loop |
| model against transistors, frequency step (%) | at most 20 | 0.01 | 1.67 | 0.01 | loop |
| logic bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | logic, model at tt, ss and ff parameters, Icarus |
| logic setup and hold slack (ns), route violations | at least 0, at least 0, 0 | +0.217, +0.022, 0 | | | flow, routed logic with extracted parasitics, slow and fast libraries, 5% derate |
| divide ratio at N = 17 | 16.99 to 17.01 | 17 | 17 | 17 | deck divide_ratio, schematic (our own row) |
| buffer duty at 5.0 GHz (%) | 45 to 55 | 50.34 | 50.28 | 50.40 | deck buffer_duty, schematic (our own row) |
| lock lost or a search run through temperature ramps and supply steps, of 11 cold starts | 0 | 0 | 0 | 0 | model, on the ring's drift measured on the schematic (our own row drift_lock) |
| worst frequency error with oe high (%); from a start write until locked rises, only the part above the higher of the old and new targets counts (oe stays high through a downward change) | at most 1 | 0.114 | 0.120 | 0.104 | model, every case (our own row oe_error) |
| stored retune to another band, write to within 0.1% (ns) | at most 1000 | 572 | 604 | 600 | model (our own row retune_stored) |
| vwin offset, worst seed (mV) | at most 17 | 7 | 8.125 | 6.25 | model bench's seeded comparator runs, schematic (our own row vwin_offset) |
| band 0 at 2/7 VDD with ff devices, 0.735 V, 125 °C (GHz) | at most 2.5 | | | 2.132; 2.241 | calibration, schematic (our own row band_low_hot) |
| cold calibration at N = 10 with ff devices, 0.735 V, 125 °C | locked, no err_range | | | every part (band 0 or 1, p = 0.16 to 0.98) | calibration, bands 0 to 2 on the schematic in the model with the logic RTL (our own row calibration_n10_hot) |
| whole loop on transistors | | locked, +0.05 ps, −76.9 dBc | locked, +4.29 ps, −52.4 dBc | locked, −0.03 ps, −82.9 dBc | `make loop` on a clean clone of 50f4860, outside CI, fitted static phase; that commit's ring, before the bias change at cad218c |

At the slow corner with every wire load doubled (ss_wire2) the same run gave a least seeded overlap of 9.03%, band 15
down to 6.33 GHz, duty 47.85 to 51.93%, relock 304 ns, bandwidth 9.67 to 13.76 MHz, phase margin 60.6°, jitter
2.7 ps, lock, a static phase error of +3.88 ps (seeds −11.39 to +8.04 ps) and a spur of −58.2 dBc at worst.

The whole `.ci/run` took 244.5 CPU minutes (14,500 s user and 170 s system) and 35.2 minutes on 8 cores. That is
over the 150 CPU minutes that leave room inside CI's 120 minutes on 2 cores, so the budget stays on the pending list
(ci_cpu). Bench model took 77.6 CPU minutes, bench loop 69.8, bench vco 38.6 and the flow 29.7.

## Getting started

The project needs these tools on the machine: ngspice 45 with OSDI, OpenVAF, xschem, Verilator 5, Icarus Verilog, gcc, Yosys
with read_slang, the OpenROAD flow scripts with the asap7 platform in `$FLOW_HOME` (with openroad, OpenSTA's `sta`
and KLayout on the PATH), Python 3.11 with numpy 2, scipy, python-control, pytest and matplotlib, the ASAP7 models
under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command that judges every row of the specification. `.ci/run`
installs the Python packages and checks that the rest is there.

| Command | What it does |
| --- | --- |
| `make loop CORNER=tt` | the whole loop on transistors at N = 16 from a phase error: frequency, static phase error, reference spur (78 to 88 CPU minutes a corner in the runs recorded in the datasheet) |
| `make blocks CORNER=ff` | benches the oscillator bands and gain, the ring's temperature and supply drift, the pump, the detector, the forcing taps, the preset DAC, the window comparators, the divider and the buffer, and writes `model/params/ff.json` |
| `make model CORNER=ff` | the model on those parameters: the settling run's phase and frequency steps, a cold start at every N from 10 to 20, every in-band N change, temperature ramps and supply steps after each cold start, and the stored retunes |
| `make logic` | the logic's self-checking bench around the model at tt, ss and ff, and the Icarus reset test |
| `make rtl-check` | Yosys synthesis of `rtl/` with no latch |
| `make flow` | the logic through the stock OpenROAD flow for ASAP7 into `build/flow`, then the setup and hold slack at the slow and fast libraries with a 5% derate and the route violations (1888 CPU s in the CI run at 8b1f8f2, see `doc/flow.md`) |
| `make bringup CORNER=tt` | compiles the bring-up code in `sw/` with gcc and runs it against the model on `model/params/tt.json`: a boot that calibrates every N from 10 to 20, stored retunes, supply steps from the measured supply gain and a temperature ramp, one line a step (about 50 s, see `doc/bringup.md`) |
| `make noise CORNER=tt` | the jitter budget outside sign-off: every source's jitter and the total at 5.0 GHz (a model estimate from .noise and the ring's impulse sensitivity) and `doc/phase_noise_tt.png`, about 7 CPU minutes (see `doc/noise.md`) |
| `make test` | unit tests, `make rtl-check`, `make bringup`, then `signoff run signoff/pll.toml` on every corner |
| `make sim BENCH=vco CORNER=ss` | one bench at one corner (vco, duty, calibration, loop, model, blocks, startup, pfd, pump, divider, outbuf), with its decks and logs in `build/run/` |
| `signoff sim signoff/pll.toml calibration --corner ff --at temp=125` | band 0 and the logic's cold calibration at N = 10 on the nominal part and seeds 1 to 10 with ff devices at 0.735 V and 125 °C, where the ring is fastest (about 6 CPU minutes) |
| `make crossings BENCH=pump` | one bench at the four crossings of the corners (slow and cold, fast and hot at low supply, passives against the devices), outside sign-off; `doc/crossings.md` has the results |
| `python3 scripts/run_local.py duty tt --seeds 100` | the duty bench over seeds 1 to 100 instead of the ten sign-off seeds (18 CPU minutes a corner in the runs at tt and ss, see `doc/duty.md`) |
| `make figures` | `doc/signoff_figures.md` and `doc/cpu_time.md` from the last sign-off run (`RUN=`, `COMMIT=`, `BEFORE=` to name its folder, its commit and an earlier figures document) |

## Sign-off

`signoff run signoff/pll.toml` runs the benches at the typical, slow and fast corners and at the slow corner with
doubled wire loads, and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. A run whose only failures are listed in `signoff/pending` ends
SIGNOFF OPEN. That file also lists the project's own open items (not met yet, or not built yet) with their reasons,
and CI prints it.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells, one schematic each, and the device symbols |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | the real-number model of the analog blocks and its top, and the block parameters of tt, ss and ff (generated by `make blocks`) |
| `noise/` | the jitter budget: the loop-side noise sources, the ring's phase noise and the closed-loop sum |
| `flow/` | the OpenROAD flow's configuration, the logic's constraints and the layout picture's script |
| `sw/` | the bring-up code (C11) and its link to the model |
| `spice/` | the loop, the clock-tree stub and the behavioural blocks of the settling run |
| `benches/` | the benches (plain ngspice decks written by Python command benches) |
| `scripts/` | measurement code, the ngspice runner, the local corner runner, plot generators |
| `tests/` | unit tests, the logic's development testbench and reset test (`tests/rtl/`), planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, block notes and design failure notes |
