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

The figures below are from `signoff run signoff/ditcal.toml` of 2026-12-23, which ended in SIGNOFF OPEN with every built row met. The core (sixteen pixels and the column source) is simulated from its Magic extraction with capacitance, and the buffer and bias block from the schematic. Only the rows of parts not built yet were open: the model, the sequencer's self-checking bench and reset test, and its flow. The sequencer's bench and reset test have since been added, and their rows (logic_bench and logic_reset) are met with 0 failures and 0 unknown outputs in `signoff sim signoff/ditcal.toml logic --corner tt` of the same day. The drawn core's own configuration, `signoff run signoff/core.toml`, ends in SIGNOFF PASS. Nothing here comes from the model, because it does not exist yet. The transfer plot below is drawn by tools/transfer.py from the same run's conformity bench at tt.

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

### Curves

The plots below are drawn by tools/plots.py (`make plots`) from its own `signoff sim` runs, in which the column benches simulate the core from its extraction. doc/img/README.md gives each plot's corner, command and date.

| Plot | Contents |
|---|---|
| ![Transfer](doc/img/transfer.png) | OUT 1.5 us after select against photocurrent at tt, ss_cold and ff_hot (conformity bench) |
| ![Spread](doc/img/spread.png) | Offsets of the 64 pixels of four mismatch samples after calibration at tt, each from its own column's mean (spread bench) |
| ![Step](doc/img/step.png) | Row-to-row steps from 10 pA to 100 nA and back at tt, with the samples 1.5 us after select (settling bench) |
| ![Loop gain](doc/img/loop_gain.png) | Buffer loop gain and phase in unity gain into 2 pF at the three corners (buffer_ac bench) |

### Noise (estimate)

The output noise is an estimate from ngspice's .noise analysis, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench (benches/noise.sp) puts row 0 in its read state and takes the noise of OUT on the 2 pF load, with the other fifteen rows idle at 1 nA. The stored gate has no DC path in the read state, so the bench first solves the row's diode phase at DC, which gives the gate voltage that the slot stores, and then holds every stored gate at that value through 1 GOhm with no noise. Above 0.5 Hz the gate floats on its store as in the pixel. The held gate lacks the charge that the switch and the log node leave on it in a transient, so OUT sits 8 to 14 mV below the conformity bench's reads at tt, less than a fifth of a decade of light. A current source is noiseless, so the bench adds the photocurrent's shot noise (2qI) to the log node.

The noise is integrated from 1 Hz to 1 GHz. The next stage samples OUT on its 2 pF capacitor, so every frequency up to where the buffer's noise has fallen away folds into the sample, and the decade from 100 MHz to 1 GHz holds at most 2.4% of the noise power. A log pixel is never reset, so the read removes no slow noise and the band starts at 1 Hz. That counts flicker noise of ML that the calibration of its row every 1.64 ms partly cancels, so the figure errs high.

| Photocurrent | tt (uV rms) | ss_cold (uV rms) | ff_hot (uV rms) |
|---|---|---|---|
| 10 pA | 318.5 | 282.3 | 397.1 |
| 1 nA | 349.6 | 308.0 | 399.1 |
| 100 nA | 320.5 | 288.9 | 368.3 |

The noise power divides between the blocks as below at tt. The idle rows, the row drivers and the wiring give under 0.03%.

| Photocurrent | Read pixel and its photodiode (%) | Column source (%) | Buffer (%) | Bias block (%) |
|---|---|---|---|---|
| 10 pA | 22.4 | 7.5 | 23.9 | 46.1 |
| 1 nA | 37.8 | 6.0 | 19.7 | 36.5 |
| 100 nA | 35.2 | 5.9 | 23.1 | 35.8 |

The bias block's share comes mostly from its input diode MN0 and from MNK, which sets VBK. Their noise reaches the column source and the buffer through VBN, VBK and VBC, which carry only their wire capacitance. The pixel's share is mostly ML's channel noise, the photocurrent's shot noise and the follower MF. At 70 C the kit junction's own dark current (about 22 pA) adds its shot noise as well, so 10 pA is the noisiest level at ff_hot.

The estimate leaves out the noise that each slot samples onto the stored gate and holds until the row's next slot, the sampling switch of the next stage, and any noise of the supply and of the 5 uA bench current.

| Figure | Meaning |
|---|---|
| noise_10pa_uv, noise_1na_uv, noise_100na_uv | output noise from 1 Hz to 1 GHz (uV rms) |
| pixel_, source_, buffer_, bias_, other_ with 10pa_, 1na_ or 100na_ and pct | share of the output noise power of each block |
| top_decade_pct | largest share of the power between 100 MHz and 1 GHz over the three levels |
| hold_error_mv | largest distance of a held stored gate from its calibrated value |

The bench fails when a held gate is more than 1 mV from its calibrated value, when the diode phase leaves ML's source more than 1 mV from VREF, or when the blocks' shares do not add up to the total within 1%.

The figures are from `signoff sim signoff/ditcal.toml noise --corner tt,ss_cold,ff_hot` of 2026-12-23, with the core from its extraction and the buffer and bias block from the schematic. A corner takes about 2 s of ngspice analysis and 10 s of CPU time in all, most of it spent loading the kit for each of the four operating points. The bench has no row, so `signoff run` judges none of its figures.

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
| `make sequencer-test` | runs the sequencer's rules test alone, at two slot spacings, after checking that a spacing at or under 685 does not elaborate |
| `make logic` | runs the sequencer's bench around the column model and its reset test in Icarus (about 35 s) |
| `make schedule` | runs the sequencer with the model at slot spacings from 768 to 4096, outside CI, and writes doc/schedule.md |
| `make flow` | takes the sequencer through the kit's OpenROAD flow and prints its setup slack, hold slack and route violations (about 3.5 minutes) |
| `make review` | runs the design review's block benches (buffer_dc, bias_dc, source_match, pixel_cal, guard) at every corner through `signoff sim`, which judges them by their rows |
| `signoff sim signoff/ditcal.toml BENCH --corner tt` | runs one bench at one corner while you design |
| `signoff sim signoff/ditcal.toml probe --corner tt` | prints G, PD, SF, COL and OUT of the pixels at 10 pA, 215 pA, 4.6 nA and 100 nA, the select-gate drop and G's coupling to the log node |
| `make crossings` | runs each block's shortest bench at the four crossings, outside CI, and writes doc/crossings.md (about 5 minutes) |
| `make crossings-doc` | rewrites doc/crossings.md from the runs already in build/crossings |
| `make plots` | runs the conformity, spread, settling and buffer_ac benches into build/plots through `signoff sim` and redraws the plots in doc/img, outside CI (about 7 minutes of wall time on 3 cores) |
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
| rtl/sequencer_cosim.sv | sequencer with a read program, for d_cosim |
| tests/sequencer_tb.sv, tests/logic_tb.sv, tests/reset_tb.sv | the sequencer's rules test, its bench around the column model, and its reset test |
| benches/logic.py | runs the logic bench and the reset test and prints their figures |
| tools/schedule.py | the slot spacing sweep that writes doc/schedule.md |
| doc/scan.md, doc/schedule.md | scan rates of the windowed scan, and the calibration schedule over the slot spacing |
| flow/run.sh, config.mk, constraint.sdc | the sequencer's OpenROAD flow, its settings and its constraints |
| flow/sta.tcl, flow/report.py | the timing of the routed sequencer at both corners, and the figures read from its reports |
| benches/ | ngspice decks and their Python measurement scripts |
| tools/crossings.py, tools/crossings.toml | the crossing runs and the configuration that adds the passive crossings as corners |
| signoff/ditcal.toml | the column's configuration, which includes the locked limits |
| signoff/core.toml | the drawn core's configuration (DRC, LVS, extraction, droop, coupling, layout fault) |
| tools/transfer.py, tools/core_image.py | the transfer table and plot, and the picture of the core |
| tools/plots.py | the runs behind the datasheet's plots, the plots in doc/img and their captions in doc/img/README.md |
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
| win_en, win_first, win_last | input | 1, 4, 4 | windowed scan and its first and last row |
| read_ready | output | 1 | a read of read_row can start on the next edge |
| read_grant | output | 1 | high in the first cycle of each read |
| sel, selb, calg, cald, cals, calsb | output | 16 each | row lines |
| sample, sample_row | output | 1, 4 | strobe 1.5 us after select, and the row sampled |

| Parameter | Default | Description |
|---|---|---|
| SLOT_SPACING | 1024 | cycles from one slot start to the next, so a round of 16 rows takes 1.64 ms. It must be larger than 685, or elaboration stops with an error |
| GUARD_CYCLES | 5120 | cycles after a slot during which its row is not read |
| SETTLE_CYCLES | 20000 | cycles after the first calibration pass before any read |

A calibration slot lasts 685 cycles and slots start every SLOT_SPACING cycles, in stride-7 order (6, 13, 4, 11, 2, 9, 0, 7, 14, 5, 12, 3, 10, 1, 8, 15), so that neighbouring rows calibrate 7 or 9 slots apart. Within a slot CALSB falls at cycle 0, CALG is high from cycle 1 to 483, CALD from 2 to 484, CALS from 3 to 484, and CALSB rises at cycle 685. A read of a row waits during its slot and a guard of GUARD_CYCLES after it, because a dark log node recovers from its slot with a time constant of about 450 us. Reads of other rows go on during a slot. A read is taken on the clock edge where read_req and read_ready are both high, and the host may change read_row until then. If a row's slot falls due while that row is being read, the read finishes, the slot starts, and further reads of the row wait, so reads of one row back to back delay its slot by one read at most.

### Windowed scan

While win_en is high the sequencer reads the rows from win_first to win_last in order and starts again at win_first, one read every 16 cycles with the same timing as a requested read. Where win_first is larger than win_last the window wraps past row 15 (win_first 14 and win_last 1 scan rows 14, 15, 0 and 1), and equal values give a one-row window. A row in its slot or guard is skipped, and the next read goes to the first free row after the last one read, so a row is read again as soon as it is free. The scan starts at win_first when win_en rises. The window inputs are read at every read, and where a change leaves the last row read outside the window, the scan starts again at win_first.

While win_en is high, read_req is ignored and read_ready and read_grant stay low. A request held through the scan is taken once win_en falls and the running read ends. sample_row names every row sampled, in both modes.

Neighbouring rows calibrate at least 7 slots apart (7168 cycles at the default spacing), which is more than the 5805 cycles that a row is busy at any spacing of 830 cycles or more. A window of two or more rows then always has a free row, and its reads run back to back. A one-row window is blocked for its own slot and guard, 35% of each round, and its row still calibrates: a slot that falls due waits for the running read and then holds the row. The scan rates of each window are in the document Windowed scan rates, and the share of time a row can be read at each slot spacing in Calibration schedule.

### Reset and start-up

In reset every row holds CALS and CALSB high, which ties each log node to VREF while the supply ramps. Outside reset CALS and CALSB are never high together. After reset one calibration pass runs whatever cal_en is, and no read is taken until SETTLE_CYCLES after the pass, so that a dark log node released from VREF has reached its level. If the clock stops, the row lines hold their state, and a row stopped inside its slot keeps its log node floating.

### Benches of the sequencer

The function bench runs the whole column with this RTL in d_cosim (Icarus), from a supply ramp with every stored gate at 0 V, with the windowed scan off. Its read program is tests/cases/reads_function.mem. A corner takes about 3 minutes of CPU time.

The logic bench (`make logic`, or the configuration's bench logic) runs two tests in Icarus through benches/logic.py. tests/logic_tb.sv drives the sequencer with the column model (model/column_model.sv) at 16 light levels from 10 pA to 100 nA, scrambled over the rows, and counts as failures every read that decodes more than 0.13 decade from its row's light, every select of a row in its slot or guard, CALS and CALSB high together on a row outside reset, a scan read out of order or a free window row left unread, and a window row whose slot does not come round. tests/reset_tb.sv holds rst_n low with unknown inputs, releases it, and counts the output bits that are unknown during reset and for 200 cycles after release, at power-up and again in the middle of a scan. The script prints failures and reset_unknowns, and prints no figure where Icarus fails or a test stops before its end.

The rules test (`make sequencer-test`) checks the slot and read timing cycle by cycle at SLOT_SPACING 1024 and 768, and first checks that Icarus and Yosys both refuse SLOT_SPACING 512 and 685.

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
