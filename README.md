# Ditcal

Ditcal is a logarithmic pixel column for a SKY130 wide-dynamic-range image sensor. Sixteen self-calibrating pixels convert photocurrents from 10 pA to 100 nA into a voltage that falls by a fixed step per decade. A cascode column source loads the selected pixel's follower, and a two-stage Miller buffer in unity gain drives the 2 pF sampling capacitor of the next stage. A bias block derives every reference from one 5 uA bench current, and a SystemVerilog sequencer drives the 112 row lines. Any row can be read at any time, 1.5 us after its select, while other rows calibrate in the background.

```
   IBIAS 5 uA ─► bias ──► VBK, VBC ──► column_source ──┐ (2 uA into COL)
                   ├────► IREF 1 nA ─────────────┐      │
                   ├────► VREF 0.45 V ─────────┐ │      │
                   ├────► VCL (clamp level) ─┐ │ │      │
                   └────► VBN (buffer)       │ │ │      │
  photodiode ─► PD[r] ┐                      │ │ │      │
  sequencer ─► row    ├─ pixel r (x16, core) ┴─┴─┴──────┴── COL ─► buffer ─► OUT ─► 2 pF
  drivers  (7 lines) ─┘
```

Each pixel stores on an inversion-mode capacitor the gate voltage at which its subthreshold load ML carries the 1 nA reference with its source at VREF, so every pixel reads VREF at 1 nA whatever ML's threshold. Its lvt PMOS follower sits in its own n-well and reaches the column through a transmission gate. A switched clamp keeps the log node above VSS in the calibration slot and before the first slot, for light up to 10 uA. A keep-alive source, the column source's own unit, holds every idle follower at the column current, so row select does not move the charge on the log node.

## Results

The datasheet, doc/datasheet.md, is the user guide of the column. It gives the ports and timing, every row of the specification and of the project at every corner with its limit, margin and source, the model, the sequencer's scan rates and flow, the curves and the noise estimate.

The table gives the worst corner of each row of the specification from `bash .ci/run` on a clean clone on 2026-12-24, where both configurations ended in SIGNOFF PASS. The datasheet's results table gives every corner, the margin and the source of each row, and the project's own rows as well.

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
| Log conformity (% of swing) | 3 | 1.66 | ff_hot | extracted core |
| Spread, worst of four samples (% of swing) | 1.5 (stretch 1) | 0.76 | ss_cold | extracted core, mismatch |
| Spread at 100 nA after a calibration pass under host reads every 34 cycles, worst of four samples (% of swing) | 1.5 | 0.75 | ss_cold | extracted core, mismatch |
| Settling, 1.5 us against 5 us (% of swing) | 0.2 | 0.037 nominal, 0.083 with mismatch | ss_cold | extracted core |
| Buffer phase margin into 2 pF (deg) | 55 | 64.4 | ff_hot | schematic |
| Stored-gate droop over 1 ms at 70 C (mV) | 3 | 0.24 | every corner | schematic pixel; 0.23 on the extracted core |
| Supply current (uA) | 200 at tt | 111.7 | tt | extracted core |
| Model against the extracted column (mV) | 5 | 3.48 | ff_hot | model |
| Function, worst decode error (decade) | 0.13 | 0.066 | ff_hot | extracted core with the RTL |
| Swing (mV) | 200 at tt | 274.1 | tt | extracted core |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | RTL in Icarus |
| Sequencer setup and hold slack, slow and fast, 5% derate (ns) | 0 | 28.413, 0.238 | slow, fast | routed sequencer |
| Sequencer routing violations | 0 | 0 | | routed sequencer |

The model row has the least margin. Its error is mostly the offset by which the extracted core's log node sits above the schematic pixel's, on which the model's log law is fitted (doc/notes, column model against the column).

The findings of the design reviews, and the runs that close them, are in doc/design_review.rst, and the design failures met on the way, each with its cause and fix, in doc/notes.

## Run time

Each long bench prints its own CPU time as `cpu_s`. The figures are from the CI run of 2026-12-24 on this machine's 8 cores, where the benches of all corners and the flow ran at once. The time-outs are three times the slowest wall time seen in the CI runs of that day or more.

| Bench | CPU time per corner or sample (s) | Time-out (minutes) |
|---|---|---|
| function | 276 to 339 | 20 |
| spread (three calibration passes, the third under host reads at 100 nA) | 603 to 652 a sample | 40 |
| model | 109 to 128, in three decks run side by side | 12 |
| conformity, settling | 54 to 95 | 5 |
| overload (two columns) | 280 to 339 | 20 |
| flow | 536 s of wall time, no corners | 30 |
| logic | 45 s of wall time, no corners | |

The column's spec check took 1527 s and its planted faults 143 s, and the core's configuration about 30 s. The whole of CI (`bash .ci/run` on a clean clone with an empty HOME) took 30 minutes 14 s. The spread bench's third pass, 251 host reads at about 1.4 s of CPU each, adds some 340 s to every one of its twelve samples, and is most of the difference from the 19 minutes of the CI run of 2026-12-23, which had no third pass.

## Using it

You need the tools of the `chip` machine: ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy, pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, runs the column at typical (conformity bench) and prints its transfer at the 16 light levels |
| `make test` | runs the script tests (pytest), the sequencer's rules test in Icarus, `signoff run signoff/ditcal.toml` and then `signoff run signoff/core.toml`, and fails if either configuration fails. This is the test command of CI |
| `make core-signoff` | draws the core in Magic and runs `signoff run signoff/core.toml` alone (DRC, LVS, extraction, droop, coupling and the layout fault) |
| `make image` | draws the whole core and one pixel tile from build/core.gds into doc/img/core.png and doc/img/tile.png |
| `make vdd-drop` | prints the VDD drop from pixel 0 to pixel 15 along the drawn rail and met4 strap, with the kit's typical and high sheet resistance |
| `make sequencer-test` | runs the sequencer's rules test alone, at two slot spacings, after checking that a spacing at or under 685 does not elaborate |
| `make logic` | runs the sequencer's bench around the column model and its reset test in Icarus (about 35 s) |
| `make schedule` | runs the sequencer with the model at slot spacings from 768 to 4096, outside CI, and writes doc/schedule.md |
| `make flow` | takes the sequencer through the kit's OpenROAD flow and prints its setup slack, hold slack and route violations (about 3.5 minutes) |
| `make first-pass` | runs the spread bench at ss_cold for seeds 5 to 12, outside CI, and writes every sample's spread and first-pass gate change into doc/first-pass.md (about 30 minutes on the extracted core before the spread bench had its third pass, which makes each sample about three times longer; it has not been run since). `FIRST_PASS_CONFIG=` names another configuration |
| `make overload-record` | runs the overload bench with one row at 100 uA, every row at 1 uA and every row at 100 nA at the three corners, outside CI, and writes doc/overload.md (about 10 minutes) |
| `signoff sim signoff/ditcal.toml startup --corner ss_cold` | prints the first slot's stored gate against its start time with the largest IREF and VREF loads, which sizes the sequencer's start-up wait |
| `make frame` | runs a frame of 64 columns through the model for its fixed-pattern noise, outside CI, and writes doc/frame.md (14 minutes on 8 cores on 2026-12-24) |
| `make datasheet` | rewrites the datasheet's results table from the sign-off runs in build/signoff |
| `signoff sim signoff/ditcal.toml model --corner tt` | fits the model at one corner and prints its error against the extracted column in each decade |
| `make review` | runs the design review's block benches (buffer_dc, bias_dc, source_match, pixel_cal, guard) at every corner through `signoff sim`, which judges them by their rows |
| `signoff sim signoff/ditcal.toml BENCH --corner tt` | runs one bench at one corner while you design |
| `signoff sim signoff/ditcal.toml probe --corner tt` | prints G, PD, SF, COL and OUT of the pixels at 10 pA, 215 pA, 4.6 nA and 100 nA, the select-gate drop and G's coupling to the log node |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, and writes doc/crossings.md (about 5 minutes) |
| `make crossings-doc` | rewrites doc/crossings.md from the runs already in build/crossings |
| `make plots` | runs the conformity, spread, settling and buffer_ac benches into build/plots through `signoff sim` and redraws the plots in doc/img, outside CI (about 7 minutes of wall time on 3 cores before the spread bench had its third pass; it has not been run since) |
| `signoff sim signoff/ditcal.toml noise --corner tt,ss_cold,ff_hot` | prints the output noise estimate at 10 pA, 1 nA and 100 nA and the share of each block |

CI (`.ci/run`) installs the Python packages, checks that the tools are there, prints the open list and calls `make test`.

## Files

| Path | Contents |
|---|---|
| cells/pixel.sch, column_source.sch, buffer.sch, bias.sch | leaf cells, each device with the reason for its size |
| cells/core.spice | sixteen pixels and the column source |
| cells/column.spice | core, buffer, bias and the estimated wire loads outside the drawn core |
| layout/core.tcl | Magic script that draws the pixel tile, the dummy, the column source and the core |
| rtl/sequencer.sv | row sequencer |
| model/column_model.sv | real-number model of the column |
| model/model_tb.sv, model/frame_tb.sv | the model on the model bench's schedule, and a frame of columns behind one sequencer |
| benches/model.py | the model bench: block simulations, the fit, the model in Icarus and the column |
| tools/frame.py, tools/schedule.py | frame statistics and the slot spacing sweep from the model |
| tools/overload_record.py, doc/overload.md | the overload and power-up records |
| tools/first_pass.py, doc/first-pass.md | the spread bench over mismatch seeds at ss_cold, and its samples |
| tools/datasheet.py | the datasheet's results table, from the sign-off runs |
| doc/datasheet.md | the user guide: ports, timing, results at every corner, model, sequencer, curves and noise |
| doc/frame.md, doc/schedule.md, doc/scan.md | frame fixed-pattern noise, the calibration schedule and the windowed scan rates |
| rtl/sequencer_cosim.sv | sequencer with a read program, for d_cosim |
| tests/sequencer_tb.sv, tests/logic_tb.sv, tests/reset_tb.sv | the sequencer's rules test, its bench around the column model, and its reset test |
| benches/logic.py | runs the logic bench and the reset test and prints their figures |
| tools/schedule.py | the slot spacing sweep that writes doc/schedule.md |
| doc/scan.md, doc/schedule.md | scan rates of the windowed scan, and the calibration schedule over the slot spacing |
| flow/run.sh, config.mk, constraint.sdc | the sequencer's OpenROAD flow, its settings and its constraints |
| flow/sta.tcl, flow/report.py | the timing of the routed sequencer at both corners, and the figures read from its reports |
| benches/ | ngspice decks and their Python measurement scripts |
| tools/background_reads.py, benches/background_reads.inc | the spread bench's select lines with the host reads of its third pass, and the generator that writes them |
| tools/crossings.py, tools/crossings.toml | the crossing runs and the configuration that adds the passive crossings as corners |
| signoff/ditcal.toml | the column's configuration, which includes the locked limits |
| signoff/buffer, bias, tile and array.limits.toml | locked limits of the drawn buffer, bias block, tile and array, which are not drawn yet (signoff/pending) |
| signoff/core.toml | the drawn core's configuration (DRC, LVS, extraction, droop, coupling, layout fault) |
| tools/transfer.py, tools/core_image.py | the transfer table and plot, and the pictures of the core and a tile |
| tools/vdd_drop.py | the VDD drop along the drawn core, from its geometry and the kit's sheet resistances |
| tools/plots.py | the runs behind the datasheet's plots, the plots in doc/img and their captions in doc/img/README.md |
| doc/crossings.md | the crossing runs, written by tools/crossings.py |
| signoff/pending | rows and parts not met or not built yet |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |

