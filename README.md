# Ditcal

Ditcal is a logarithmic pixel column for a SKY130 wide-dynamic-range image sensor. Sixteen self-calibrating pixels convert photocurrents from 10 pA to 100 nA into a voltage that falls by a fixed step per decade. A cascode column source loads the selected pixel's follower, and a two-stage Miller buffer in unity gain drives the 2 pF sampling capacitor of the next stage. A bias block derives every reference from one 5 uA bench current, and a SystemVerilog sequencer drives the 96 row lines. Any row can be read at any time, 1.5 us after its select, while other rows calibrate in the background.

```
   IBIAS 5 uA ─► bias ──► VBK, VBC ──► column_source ──┐ (2 uA into COL)
                   ├────► IREF 1 nA ─────────────┐      │
                   ├────► VREF 0.45 V ─────────┐ │      │
                   └────► VBN (buffer)         │ │      │
  photodiode ─► PD[r] ┐                        │ │      │
  sequencer ─► row    ├─ pixel r (x16, core) ──┴─┴──────┴── COL ─► buffer ─► OUT ─► 2 pF
  drivers  (6 lines) ─┘
```

Each pixel stores on an inversion-mode capacitor the gate voltage at which its subthreshold load ML carries the 1 nA reference with its source at VREF, so every pixel reads VREF at 1 nA whatever ML's threshold. Its lvt PMOS follower sits in its own n-well and reaches the column through a transmission gate. A keep-alive source, the column source's own unit, holds every idle follower at the column current, so row select does not move the charge on the log node.

## Results

The figures below are from `signoff run signoff/ditcal.toml` of 2026-12-23, which ended in SIGNOFF OPEN with every built row met. The core (sixteen pixels and the column source) is simulated from its Magic extraction with capacitance, and the buffer and bias block from the schematic. Only the rows of parts not built yet are open: the model, the sequencer's self-checking bench and reset test, and its flow. The drawn core's own configuration, `signoff run signoff/core.toml`, ends in SIGNOFF PASS. Nothing here comes from the model, because it does not exist yet. The transfer plot below is drawn by tools/transfer.py from the same run's conformity bench at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Log conformity (% of swing) | 3 | 0.86 | 0.98 | 1.60 |
| Log conformity at ss, 1.9 V, 0 C (% of swing) | 3 | | 1.34 | |
| Swing (mV) | 200 at tt | 273.9 | 242.2 | 300.5 |
| Slope (mV/decade) | | 68.4 | 60.6 | 75.4 |
| Spread, worst of four samples (% of swing) | 1.5 (stretch 1) | 0.70 | 0.76 | 0.70 |
| Settling, 1.5 us against 5 us (% of swing) | 0.2 | 0.025 | 0.021 | 0.027 |
| Buffer phase margin into 2 pF (deg) | 55 | 71.8 | 78.7 | 64.4 |
| Stored-gate droop over 1 ms at 70 C (mV) | 3 | 0.24 | 0.24 | 0.24 |
| Function, worst decode error (decade) | 0.13 | 0.054 | 0.041 | 0.081 |
| Supply current (uA) | 200 at tt | 102.5 | | |
| VREF follower phase margin (deg) | 60 | 70.8 | 72.8 | 68.9 |
| VREF settling after a slot start (us) | 1 | 0.058 | 0.056 | 0.160 |

The conformity row at ss, 1.9 V, 0 C and the two VREF rows are rows of the project's configuration, not of the locked limits. The runs at the crossings of process, supply, temperature and passives are in doc/crossings.md, where conformity stays within 1.07 to 1.57% of swing. The findings of the design reviews, and the runs that close them, are in doc/design_review.rst.

The drawn core passes DRC in KLayout and Magic and LVS, and its extraction gives the figures below (`signoff run signoff/core.toml`, 2026-12-23).

| Row | Limit | Worst |
|---|---|---|
| Droop of the extracted core alone, 1 ms at 70 C, every corner (mV) | 3 | 0.23 |
| SEL, SELB, CALS or CALSB to the stored gate G, worst pixel (fF) | 0.05 each | 0.0018 |
| SEL or SELB to the log node PD, worst pixel (fF) | 0.05 each | 0 |
| COL to G, worst pixel (fF) | 0.05 | 0.0115 |
| IREF to G, worst pixel (fF) | 0.05 | 0.0015 |

![Column transfer at tt](doc/img/transfer_tt.png)

### Run time

Each long bench prints its own CPU time as `cpu_s`, summed by ngspice over its runs. The figures are from the same run, in which six benches ran at once on this machine's 8 cores.

| Bench | CPU time per corner or sample (s) | Time-out (minutes) |
|---|---|---|
| function | 177 to 184 | 12 |
| spread | 107 to 124 a sample | 10 |
| conformity | 53 to 58 | 5 |
| settling | 40 to 52 | 5 |
| droop, guard | under 3 | |

`signoff run signoff/ditcal.toml -j 6` took 8 minutes of wall time (41 minutes of CPU time) and `signoff run signoff/core.toml` 16 s. The whole of CI (`bash .ci/run` on a clean clone with an empty HOME) took 7 minutes 12 s on this machine on 2026-12-23, and ended with SIGNOFF OPEN for the column and SIGNOFF PASS for the core.

The layout of the core is drawn by layout/core.tcl. Each 20 by 25 um tile holds one pixel, with the follower in its own well and a VSS plate on met2 over the stored gate. The picture shows the column source at the bottom, the lower dummy and the first two pixel tiles.

![Lower end of the core](doc/img/core.png)

## Using it

You need the tools of the `chip` machine: ngspice 45, xschem, Magic, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, runs the column at typical (conformity bench) and prints its transfer at the 16 light levels |
| `make test` | runs the script tests (pytest), the sequencer's rules test in Icarus, `signoff run signoff/ditcal.toml` and then `signoff run signoff/core.toml`, and fails if either configuration fails |
| `make core-signoff` | draws the core in Magic and runs `signoff run signoff/core.toml` alone (DRC, LVS, extraction, droop, coupling and the layout fault) |
| `make sequencer-test` | runs the sequencer's rules test alone |
| `make flow` | takes the sequencer through the kit's OpenROAD flow and prints its setup slack, hold slack and route violations (about 3.5 minutes) |
| `make review` | runs the design review's block benches (buffer_dc, bias_dc, source_match, pixel_cal, guard) at every corner through `signoff sim`, which judges them by their rows |
| `signoff sim signoff/ditcal.toml BENCH --corner tt` | runs one bench at one corner while you design |
| `signoff sim signoff/ditcal.toml probe --corner tt` | prints G, PD, SF, COL and OUT of the pixels at 10 pA, 215 pA, 4.6 nA and 100 nA, the select-gate drop and G's coupling to the log node |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, and writes doc/crossings.md (about 5 minutes) |
| `make crossings-doc` | rewrites doc/crossings.md from the runs already in build/crossings |

CI (`.ci/run`) installs the Python packages, checks that the tools are there, prints the open list and calls `make test`.

## Files

| Path | Contents |
|---|---|
| cells/pixel.sch, column_source.sch, buffer.sch, bias.sch | leaf cells, each device with the reason for its size |
| cells/core.spice | sixteen pixels and the column source |
| cells/column.spice | core, buffer, bias and the estimated wire loads outside the drawn core |
| layout/core.tcl | Magic script that draws the pixel tile, the dummy, the column source and the core |
| rtl/sequencer.sv | row sequencer |
| rtl/sequencer_cosim.sv | sequencer with a read program, for d_cosim |
| flow/run.sh, config.mk, constraint.sdc | the sequencer's OpenROAD flow, its settings and its constraints |
| flow/sta.tcl, flow/report.py | the timing of the routed sequencer at both corners, and the figures read from its reports |
| benches/ | ngspice decks and their Python measurement scripts |
| tools/crossings.py, tools/crossings.toml | the crossing runs and the configuration that adds the passive crossings as corners |
| signoff/ditcal.toml | the column's configuration, which includes the locked limits |
| signoff/core.toml | the drawn core's configuration (DRC, LVS, extraction, droop, coupling, layout fault) |
| tools/transfer.py, tools/core_image.py | the transfer table and plot, and the picture of the core |
| doc/crossings.md | the crossing runs, written by tools/crossings.py |
| signoff/pending | rows and parts not met or not built yet |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |

## Sequencer

| Port | Direction | Width | Description |
|---|---|---|---|
| clk, rst_n | input | 1 | 10 MHz clock and asynchronous reset |
| cal_en | input | 1 | background calibration |
| read_req, read_row | input | 1, 4 | request a read of a row |
| read_ready | output | 1 | a read of read_row can start on the next edge |
| read_grant | output | 1 | high in the first cycle of each read |
| sel, selb, calg, cald, cals, calsb | output | 16 each | row lines |
| sample, sample_row | output | 1, 4 | strobe 1.5 us after select, and the row sampled |

| Parameter | Default | Description |
|---|---|---|
| SLOT_SPACING | 1024 | cycles from one slot start to the next, so a round of 16 rows takes 1.64 ms |
| GUARD_CYCLES | 5120 | cycles after a slot during which its row is not read |
| SETTLE_CYCLES | 20000 | cycles after the first calibration pass before any read |

A calibration slot lasts 685 cycles and slots start every SLOT_SPACING cycles. Within a slot CALSB falls at cycle 0, CALG is high from cycle 1 to 483, CALD from 2 to 484, CALS from 3 to 484, and CALSB rises at cycle 685. A read of a row waits during its slot and a guard of GUARD_CYCLES after it, because a dark log node recovers from its slot with a time constant of about 450 us. Reads of other rows go on during a slot. A read is taken on the clock edge where read_req and read_ready are both high, and the host may change read_row until then. If a row's slot falls due while that row is being read, the read finishes, the slot starts, and further reads of the row wait, so reads of one row back to back delay its slot by one read at most.

In reset every row holds CALS and CALSB high, which ties each log node to VREF while the supply ramps. Outside reset CALS and CALSB are never high together. After reset one calibration pass runs whatever cal_en is, and no read is taken until SETTLE_CYCLES after the pass, so that a dark log node released from VREF has reached its level. If the clock stops, the row lines hold their state, and a row stopped inside its slot keeps its log node floating.

The function bench runs the whole column with this RTL in d_cosim (Icarus), from a supply ramp with every stored gate at 0 V. Its read program is tests/cases/reads_function.mem. A corner takes about 3 minutes of CPU time.

## Sequencer flow

`make flow` takes rtl/sequencer.sv through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd, from synthesis (slang front end) to the final report, and then times the routed design itself. The flow's work folders are in build/flow, which every run empties first. The script and the SDC read the ports from the RTL, so ports added later are constrained with no change to either.

The flow repairs timing at two Liberty corners, ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), with a hold margin of 0.25 ns. After routing, the script extracts the design again for each corner with the kit's OpenRCX rules (the max rules for slow and the min rules for fast), loads flow/constraint.sdc with propagated clocks, and reports the worst slack of each path group at each corner.

| Constraint | Value |
|---|---|
| clk | 100 ns (10 MHz) |
| Clock uncertainty | 1.0 ns setup, 0.2 ns hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| Inputs | 30 ns max and 0 ns min after clk, driven by sky130_fd_sc_hd__buf_2 |
| Outputs | 30 ns max and 0 ns min before clk, 10 fF load |
| rst_n | at most 70 ns to its registers, with no hold check, because its release is synchronized |

The script prints the three figures that the rows logic_setup, logic_hold and logic_route judge, each the worst of both corners. It fails with no figure where a tool exits non-zero, the flow stops before its final report, or a report is missing or cannot be read. The figures below are from `make flow` on 2026-12-23 (routed and extracted, both corners).

| Figure | Limit | Value | Worst at |
|---|---|---|---|
| setup_slack_ns | 0 or more | 30.646 | slow, cal_en to read_ready |
| hold_slack_ns | 0 or more | 0.240 | fast |
| route_violations | 0 | 0 | |

The routed block holds 2,878 cells, 352 of them flip-flops and 453 repair buffers (mostly for hold), on a die of 214 by 214 um at 54% utilisation. The run took 3 minutes 22 s of wall time and 6 minutes 19 s of CPU time on three cores, with 0.8 GB of memory at most, so the bench `flow` in signoff/ditcal.toml has a time-out of 15 minutes. `signoff sim signoff/ditcal.toml flow` runs it alone and judges its rows. The reports are in build/flow/timing (slack tables, worst paths and the SPEF of each corner) and the flow's own logs in build/flow/logs.
