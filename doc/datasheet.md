# Ditcal logarithmic pixel column

Ditcal is one column of a logarithmic image sensor on SKY130. Its sixteen pixels convert photocurrents from 10 pA to 100 nA, four decades, into a voltage that falls by about 68 mV per decade at 27 C, and its buffer drives that voltage onto the 2 pF sampling capacitor of the next stage within 1.5 us of row select. Each pixel calibrates itself in the background against a 1 nA column reference, which removes the threshold and body effect of its log load. Any row can be read at any time, also while another row calibrates, and a windowed scan reads a block of rows continuously.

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

## How it works

Each pixel has a subthreshold NMOS load ML whose source is the log node PD, where the photodiode connects. In its calibration slot the pixel disconnects PD, ties ML's source to VREF, and lets ML's gate settle as a diode at the 1 nA reference current. The gate voltage is then held on CG, a 40 um2 inversion-mode capacitor. After the slot ML carries the photocurrent, so PD reads VREF at 1 nA in every pixel and moves by one step per decade of light whatever ML's threshold.

An lvt PMOS follower MF in its own n-well reads PD, and a transmission gate puts it onto the column line COL when the row is selected. The cascode column source loads the selected follower with 2 uA. Every idle follower is held at the same current by a keep-alive unit of the column source, so row select does not move the follower's gate charge. A two-stage Miller buffer with an NMOS input pair, in unity gain, drives OUT. The bias block derives VREF, IREF and every bias voltage from one 5 uA bench current.

The sequencer (rtl/sequencer.sv) runs from a 10 MHz clock. It calibrates one row per slot, in stride-7 order so that neighbouring rows never calibrate together, and grants reads of rows that are neither in their slot nor in the guard after it.

### Overload and the log-node clamp

Light far above the range (the sun, a lamp) must not pull a log node below VSS, where SR and SP would turn on from their PD side and drag VREF down for the whole column. Each pixel therefore has a clamp MC from VDD to PD whose gate is driven to VCL while CLAMPB is low and to VSS otherwise. VCL comes from a diode in the bias block that is four times longer than the clamp, so the clamp carries about 16 uA at PD = 0 V at every corner. CLAMPB is low in reset, from reset to the row's first slot, while the stored gate is still 0 V, and in every slot while PD floats. In hold the clamp is off, and only its W 1 junction remains on PD. ML then carries the photocurrent, and the supply switch SV is sized to pass 10 uA at ss_cold.

An overloaded pixel reads beyond the 100 nA level by about 190 to 210 mV at 10 uA (the overload bench on the extracted column, 2026-12-23), every other row reads within 0.13 mV of its read without the overload, and no log node falls below 39 mV. When the light falls again ML pulls the log node up from below, so the pixel reaches its new level with the log node's own time constant, C n kT/q / I, about 0.7 ms at 10 pA and 70 ns at 100 nA (a hand figure from the 200 fF log node, not a simulation). Sixteen rows at 1 uA through reset and the first pass read within 0.25 mV of each other and beyond the 100 nA level (doc/overload.md). The overload bench holds one row at 10 uA at every corner, and sixteen rows at 10 uA have not been run. Above the clamp's current, about 16 uA at 0 V, the log node falls below VSS again: with one row at 100 uA every other row reads 0.3 to 0.76 V off, so light that strong must be kept off the column.

### Photodiode

The column reads the photocurrent plus the photodiode's dark current, so a dark current of 2.6 pA moves the 10 pA point by 0.1 decade (log10 of 12.6/10), at any temperature. The column's own diffusions on PD (ML's source, SR, SP and the clamp) already leak about 2 pA at 70 C in the kit's junction model, which every figure at ff_hot includes. For comparison, the kit's pw2nd junction of 154 um2, which gives the assumed capacitance, leaks 19 pA at 70 C, so a photodiode with its area and leakage compresses the dark end by half a decade when hot. Its capacitance is 206 fF at 0 V, 177 fF at 0.3 V, 167 fF at 0.45 V and 159 fF at 0.6 V, the log node's range (ngspice .ac of the kit's junction at tt, 27 C).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, 0 to 70 C |
| IBIAS | input | 5 uA into the pin |
| PD[15:0] | analog | log nodes, where the photodiodes connect (150 fF of junction each is assumed) |
| SEL, SELB, CALG, CALD, CALS, CALSB, CLAMPB [15:0] | input | row lines from the sequencer, through standard-cell drivers |
| OUT | output | buffer output, into the 2 pF sampling capacitor |

| Sequencer port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low, released through a two-stage synchronizer |
| cal_en | input | 1 | background calibration; the first pass after reset runs whatever its value |
| read_req, read_row | input | 1, 4 | one read of a row, taken when read_ready is high |
| read_ready, read_grant | output | 1, 1 | a read can be taken this cycle; a read was taken |
| win_en, win_first, win_last | input | 1, 4, 4 | windowed scan of rows win_first to win_last |
| sel, selb, calg, cald, cals, calsb, clampb | output | 16 each | row lines |
| sample, sample_row | output | 1, 4 | strobe at 1.5 us after select, and the row sampled |

## Timing

A calibration slot starts every 1024 cycles (SLOT_SPACING), so a round of sixteen slots takes 1.64 ms. Within its slot a row goes through the steps below, and its guard of 5120 cycles follows, while the dark log node recovers from the slot.

| Cycle in slot | Row lines | Effect |
|---|---|---|
| 0 | CALSB low, CLAMPB low | PD leaves ML, and the clamp holds it |
| 1 | CALG high | G joins D, which is still at VDD |
| 2 | CALD high | D moves from VDD to IREF |
| 3 | CALS high | ML's source goes to VREF, and the diode settles at 1 nA |
| 483 | CALG low | G is held |
| 484 | CALS low, CALD low | D returns to VDD |
| 685 | CALSB high | PD returns to ML, and the guard begins |
| 686 | CLAMPB high | the clamp releases PD |

A read raises SEL and lowers SELB on a clock edge, gives the sample strobe 15 cycles later (1.5 us), and ends after 16 cycles. No row is selected in the next cycle, and the next read may start on the edge after it, so reads follow each other every 17 cycles (1.7 us). In that idle cycle the column source lifts COL, so the next follower meets the column line from above. A follower that meets COL far below its own level, as after a read of an overloaded pixel, is pulled down with it, and the log load pumps charge into its log node while it recovers. Without the idle cycle a 2.5 nA row read straight after a row at 10 uA kept 1.6 mV of that kick at its sample at ff_hot, and with it 0.13 mV.

A calibration slot lasts 685 cycles. Slots start every SLOT_SPACING cycles in stride-7 order (6, 13, 4, 11, 2, 9, 0, 7, 14, 5, 12, 3, 10, 1, 8, 15), so that neighbouring rows calibrate 7 or 9 slots apart. A read of a row waits during its slot and a guard of GUARD_CYCLES after it, because a dark log node recovers from its slot with a time constant of about 450 us. Reads of other rows go on during a slot. A read is taken on the clock edge where read_req and read_ready are both high, and the host may change read_row until then. If a row's slot falls due while that row is being read, the read finishes, the slot starts, and further reads of the row wait, so reads of one row back to back delay its slot by one read at most.

The sequencer's parameters are given below.

| Parameter | Default | Description |
|---|---|---|
| SLOT_SPACING | 1024 | cycles from one slot start to the next, so a round of 16 rows takes 1.64 ms. It must be larger than 685, or elaboration stops with an error |
| GUARD_CYCLES | 5120 | cycles after a slot during which its row is not read |
| SETTLE_CYCLES | 20000 | cycles after the first calibration pass before any read |
| STARTUP_CYCLES | 4000 | cycles from reset release to the first slot, while the 1 nA reference charges the IREF line |

### Windowed scan

While win_en is high the sequencer reads the rows from win_first to win_last in order and starts again at win_first, one read every 17 cycles with the same timing as a requested read. Where win_first is larger than win_last the window wraps past row 15 (win_first 14 and win_last 1 scan rows 14, 15, 0 and 1), and equal values give a one-row window. A row in its slot or guard is skipped, and the next read goes to the first free row after the last one read, so a row is read again as soon as it is free. The scan starts at win_first when win_en rises. The window inputs are read at every read, and where a change leaves the last row read outside the window, the scan starts again at win_first.

While win_en is high, read_req is ignored and read_ready and read_grant stay low. A request held through the scan is taken once win_en falls and the running read ends. sample_row names every row sampled, in both modes.

Neighbouring rows calibrate at least 7 slots apart (7168 cycles at the default spacing), which is more than the 5805 cycles that a row is busy at any spacing of 830 cycles or more. A window of two or more rows then always has a free row, and its reads run back to back. A one-row window is blocked for its own slot and guard, 35% of each round, and its row still calibrates: a slot that falls due waits for the running read and then holds the row. The scan rates of each window are given under Sequencer performance.

### Reset and start-up

In reset every row holds CALS and CALSB high, which ties each log node to VREF while the supply ramps, and CLAMPB low. Outside reset CALS and CALSB are never high together. Each row keeps CLAMPB low until its first slot has rejoined, one cycle after CALSB rises, so a log node whose stored gate is not yet set is clamped. Later CLAMPB is low only in the row's own slot.

After reset is released the sequencer waits STARTUP_CYCLES before the first slot, because the bias block charges the IREF line from its 1 nA source alone, and a slot that finds the line low stores a low gate. The first slot starts 4003 cycles after the release (two synchronizer edges, the wait and the slot's own edge), 415.3 us after power-up in the benches, whose reset is released at 15 us. The wait holds for at most 200 fF on each of IREF and VREF outside the core. One column draws about 95 fF on IREF (86 fF in the extracted core and 9 fF of wiring to the bias block), so the limit is about twice one column's line. With 200 fF the first slot's stored gate is within 0.05 mV of that of a late slot from 300 us after power-up at ss_cold, 350 us at tt and 150 us at ff_hot, and 181 mV low at ss_cold with a slot 20 us after power-up (`signoff sim` of the bench startup on the core's schematic, with every row at 100 nA and row 15 at 1 uA loading VREF in reset, 2026-12-23).

After reset one calibration pass runs whatever cal_en is, and no read is taken until SETTLE_CYCLES after the pass, so that a dark log node released from VREF has reached its level. If the clock stops, the row lines hold their state, and a row stopped inside its slot keeps its log node floating. The first pass ends 16 slots after the first slot, and reads open 20000 cycles later, about 4.0 ms after reset is released.

## Results

The table gives every row of the specification and of the project's own configuration at every corner, with the worst margin. tt is 1.8 V and 27 C, ss_cold slow transistors at 1.7 V and 0 C with high resistance and capacitance, and ff_hot fast transistors at 1.9 V and 70 C with low resistance and capacitance. The droop row runs at 70 C at every process and supply corner. "Extracted core" means that the sixteen pixels and the column source are simulated from the Magic extraction of the drawn core, with the buffer and bias block from their schematics. Mismatch rows take the worst of four fixed-seed samples of sixteen pixels. A margin is the distance to the limit, and in parentheses its share of the limit.

<!-- results table: generated by tools/datasheet.py, do not edit by hand -->

| Row | tt | ss_cold | ff_hot | Limit | Unit | Margin | From |
|---|---|---|---|---|---|---|---|
| conformity | 0.79 | 0.76 | 1.66 | at most 3 | % of swing | 1.34 (45%) | extracted core |
| spread | 0.69 | 0.76 | 0.64 | at most 1.5 | % of swing | 0.74 (50%) | extracted core, mismatch |
| spread_stretch (stretch) | 0.69 | 0.76 | 0.64 | at most 1 | % of swing | 0.24 (24%) | extracted core, mismatch |
| settling | 0.036 | 0.037 | 0.029 | at most 0.2 | % of swing | 0.16 (82%) | extracted core |
| buffer_pm | 71.8 | 78.7 | 64.4 | at least 55 | deg | 9.44 (17%) | schematic |
| droop | 0.24 | 0.24 | 0.24 | at most 3 | mV | 2.76 (92%) | schematic pixel |
| supply | 111.7 |  |  | at most 200 | uA | 88.3 (44%) | extracted core, RTL in d_cosim |
| model | 2.32 | 1.84 | 3.48 | at most 5 | mV | 1.52 (30%) | model against extracted column |
| function | 0.049 | 0.043 | 0.066 | at most 0.13 | decade | 0.064 (49%) | extracted core, RTL in d_cosim |
| swing | 274.1 |  |  | at least 200 | mV | 74.1 (37%) | extracted core |
| logic_bench | 0 |  |  | at most 0 | failures | 0 | RTL in Icarus |
| logic_reset | 0 |  |  | at most 0 | outputs | 0 | RTL in Icarus |
| logic_setup | 28.4 |  |  | at least 0 | ns | 28.4 | routed sequencer |
| logic_hold | 0.24 |  |  | at least 0 | ns | 0.24 | routed sequencer |
| logic_route | 0 |  |  | at most 0 | violations | 0 | routed sequencer |
| overload_shift | 0.088 | 0.05 | 0.13 | at most 0.5 | mV | 0.37 (75%) | extracted core |
| overload_level | 190.5 | 192.1 | 206.3 | at least 0 | mV | 190.5 | extracted core |
| pd_floor | 281.9 | 263.7 | 282.4 | at least 0 | mV | 263.7 | extracted core |
| pd_floor_overload | 49.6 | 39.5 | 61 | at least 0 | mV | 39.5 | extracted core |
| buffer_range | 0.14 | 0.33 | 0.13 | at most 0.5 | mV | 0.17 (35%) | schematic |
| vref_rout | 697.5 | 616.6 | 849.7 | at most 3000 | Ohm | 2150.3 (72%) | schematic |
| source_match | 0.76 | 0.8 | 0.7 | at most 2 | % | 1.2 (60%) | schematic, mismatch |
| sv_leak | 0.0017 | 0.00085 | 0.084 | at most 20 | pA | 19.9 (100%) | schematic |
| guard_error | 0.79 | 1.26 | 0.77 | at most 2 | mV | 0.74 (37%) | schematic |
| settling_mismatch | 0.082 | 0.083 | 0.078 | at most 0.2 | % of swing | 0.12 (59%) | extracted core |
| first_pass | 0.16 | 0.26 | 0.29 | at most 0.5 | mV | 0.21 (43%) | extracted core, mismatch |
| spread_background | 0.67 | 0.75 | 0.61 | at most 1.5 | % of swing | 0.75 (50%) | extracted core, mismatch |
| background_gate | 0.28 | 0.53 | 0.2 | at most 1 | mV | 0.47 (47%) | extracted core, mismatch |
| vref_pm | 69.9 | 71.9 | 68 | at least 60 | deg | 8.02 (13%) | extracted core lines |
| vref_settle | 0.042 | 0.036 | 0.16 | at most 1 | us | 0.84 (84%) | extracted core |
| conformity_ss_1v9 |  | 1.3 |  | at most 3 | % of swing | 1.7 (57%) | extracted core |
| clamp_leak |  | 0.39 | 0.39 | at most 0.5 | mV | 0.11 (22%) | schematic pixel |
| conformity_ss_1v7_70 |  | 2.09 |  | at most 3 | % of swing | 0.91 (30%) | extracted core |

Column rows from `signoff run signoff/ditcal.toml` on 2026-12-24 (PASS).

| Row | tt | ss_cold | ff_hot | Limit | Unit | Margin | From |
|---|---|---|---|---|---|---|---|
| droop | 0.23 | 0.23 | 0.23 | at most 3 | mV | 2.77 (92%) | extracted core |
| sel_to_g | 0.0048 | 0.0048 | 0.0048 | at most 0.05 | fF | 0.045 (90%) | extracted core |
| selb_to_g | 0.0037 | 0.0037 | 0.0037 | at most 0.05 | fF | 0.046 (93%) | extracted core |
| calg_to_g | 0.02 | 0.02 | 0.02 | at most 0.05 | fF | 0.03 (60%) | extracted core |
| cald_to_g | 0.0042 | 0.0042 | 0.0042 | at most 0.05 | fF | 0.046 (92%) | extracted core |
| cals_to_g | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| calsb_to_g | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| clampb_to_g | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| sel_to_pd | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| selb_to_pd | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| calg_to_pd | 0.002 | 0.002 | 0.002 | at most 0.05 | fF | 0.048 (96%) | extracted core |
| cald_to_pd | 0 | 0 | 0 | at most 0.05 | fF | 0.05 (100%) | extracted core |
| clampb_to_pd | 0.0045 | 0.0045 | 0.0045 | at most 0.05 | fF | 0.046 (91%) | extracted core |
| col_to_g | 0.013 | 0.013 | 0.013 | at most 0.05 | fF | 0.037 (74%) | extracted core |
| iref_to_g | 0.0015 | 0.0015 | 0.0015 | at most 0.05 | fF | 0.048 (97%) | extracted core |
| col_to_iref | 0.06 | 0.06 | 0.06 | at most 0.1 | fF | 0.04 (40%) | extracted core |

Core rows from `signoff run signoff/core.toml` on 2026-12-24 (PASS).

<!-- end of results table -->

The rows mean the following.

| Row | Meaning |
|---|---|
| conformity | largest distance of OUT from a best-fit line against log light, 10 pA to 100 nA, 1.5 us after select, as a share of the swing |
| conformity_ss_1v9 | the same at the crossing of slow transistors with 1.9 V at 0 C |
| swing | change of OUT from 10 pA to 100 nA at tt |
| spread, spread_stretch | sigma of the sixteen pixels' outputs after calibration, worst of 10 pA, 1 nA and 100 nA |
| first_pass | largest change of a stored gate from the first calibration pass after reset to the second, in the spread bench |
| spread_background | sigma of the sixteen pixels' outputs at 100 nA after a calibration pass under host reads every 34 cycles |
| background_gate | largest change of a stored gate from its quiet slot to its slot under host reads every 34 cycles |
| settling | OUT at 1.5 us against its value at 5 us, for row-to-row steps between 10 pA and 100 nA and onto 1 nA |
| buffer_pm | phase margin of the buffer in unity gain into 2 pF |
| droop | movement of the stored gate over 1 ms at 70 C |
| supply | supply current with the bias block, taken during the function bench |
| model | largest difference between the real-number model and the extracted column in each decade of light |
| function | whole column with the sequencer's RTL, from power-up: worst error of 16 reads decoded back to light |
| logic_bench, logic_reset | failures of the sequencer's self-checking bench, and outputs unknown after reset, in Icarus |
| logic_setup, logic_hold, logic_route | worst slack of the routed sequencer at the slow and fast corners with a 5% derate, and routing violations |
| buffer_range | buffer error over the column line's range against its offset at 0.9 V |
| vref_rout, vref_pm, vref_settle | VREF output resistance, its follower's phase margin, and its recovery after the charge of a slot start |
| source_match | keep-alive current against the column source |
| sv_leak | leakage of the supply switch into the 1 nA reference |
| guard_error | log node at the end of the guard against its settled level, 10 pA and 30 pA |
| droop (core) | droop of the extracted core alone |
| *_to_g, *_to_pd | coupling capacitance from a line to the stored gate G or the log node PD, worst pixel, in the extraction |
| col_to_iref | coupling capacitance from COL to IREF, in the extraction |

## Column model

model/column_model.sv is a real-number SystemVerilog model of the column for system simulation. It takes the six row-line buses of the sequencer and gives OUT as a real, updated every 100 ns. Each pixel follows its calibrated log law, a cubic in the decade of light around the 1 nA intercept at VREF. After each slot the log node starts from a dip below its level and recovers along the log node's own large-signal law, with a time constant of C V / I. The stored gate droops linearly from the moment CALG falls. The follower and column source, and the buffer, are polynomials of their input, and the read settles with one time constant from select. The model also takes a per-pixel offset at 10 pA, 1 nA and 100 nA and a per-column offset, for frame statistics.

| Task or function | Use |
|---|---|
| set_light(row, amps) | photocurrent of a row |
| load_parameters(path) | parameters of one corner, as `name value` lines; without it the model holds the tt fit |
| settled_out(amps) | sample of a settled, freshly calibrated row |
| light_of(volts) | light that gives a sample, the inverse of settled_out |
| set_pixel_offset(row, at_10pa, at_1na, at_100na), column_offset | offsets for frame statistics |

The model bench (benches/model.py, bench model) fits the parameters at each corner from block simulations that it runs itself, and compares the model with the whole extracted column on the same light and schedule. The log law, the dip after a slot, the select kick, the droop and the log node's capacitance come from sixteen schematic pixels with the schematic column source, the bias block and estimated wire loads. The follower and buffer come from the extracted core with the buffer, with each log node held by a source. Because the pixel block is the schematic, the model row also bounds what the layout adds to the log node, which is most of its error. The model error in each decade of light, from the model bench of the CI run of 2026-12-24, is given below. The row model takes the largest.

| Decade of light | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 10 pA to 100 pA | 2.32 | 1.84 | 3.48 |
| 100 pA to 1 nA | 2.28 | 1.47 | 2.54 |
| 1 nA to 10 nA | 1.68 | 0.99 | 2.15 |
| 10 nA to 100 nA | 1.66 | 1.37 | 2.18 |

### Frame fixed-pattern noise

A frame of 64 columns through the model behind one sequencer (`make frame` of 2026-12-24, doc/frame.md) gives these figures at tt. Each pixel carries an offset from a pool of 128 calibrated pixels of the extracted column, and each column carries the offsets of its own buffer, column source and, where the columns do not share it, bias block.

| Light | Pixels (mV) | Column offsets, shared bias block (mV) | Frame sigma, shared bias block (% of swing) | Frame sigma, a bias block for each column (% of swing) |
|---|---|---|---|---|
| 10 pA | 1.38 | 2.40 | 1.01 | 2.55 |
| 1 nA | 1.41 | 2.40 | 1.01 | 2.56 |
| 100 nA | 1.37 | 2.40 | 1.00 | 2.55 |

VREF varies by 6.3 mV sigma between bias blocks, and it moves every pixel of its column. If you tile the column, you should share one bias block between the columns within the line loads given under Reset and start-up, or remove column offsets after the ADC. Droop and the tail of the log node's dip after a slot add 0.002 mV and 0.10 mV at 10 pA, so a pixel reads nearly the same in every frame.

### Calibration schedule

The default slot spacing of 1024 cycles is the shortest power of two at which neighbouring rows are never busy together, so every window of two or more rows reads without a pause. A longer spacing helps only a one-row window, and lets the stored gate drift for longer. doc/schedule.md gives the sweep from 768 to 4096 cycles. At 1024 cycles a row is readable 64.6% of the time, the full window gives 38.5 kHz frames, and the droop at the end of a round is 0.32 mV at 70 C.

## Sequencer performance

The logic bench measures the continuous scan over one calibration round at SLOT_SPACING 1024, with cal_en high, after the first pass (`make logic`, 2026-12-23). The row rate is that of the least-read row of the window.

| Window rows | Rows | Row rate (kHz) | Window rate (kHz) | Longest gap of one row (us) | Window pause (us) |
|---|---|---|---|---|---|
| 1 | 5 | 380.0 | 380.0 | 582.1 | 582.1 |
| 2 | 9 to 10 | 294.0 | 588.6 | 584.8 | 1.7 |
| 3 | 14 to 0 | 173.7 | 588.2 | 583.1 | 1.7 |
| 4 | 2 to 5 | 144.7 | 588.4 | 588.2 | 1.7 |
| 5 | 11 to 15 | 110.4 | 588.8 | 588.2 | 1.7 |
| 6 | 13 to 2 | 95.2 | 588.1 | 589.9 | 1.7 |
| 16 | 0 to 15 | 36.0 | 588.4 | 612.0 | 1.7 |

### Implementation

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

The script prints the three figures that the rows logic_setup, logic_hold and logic_route judge, each the worst of both corners. It fails with no figure where a tool exits non-zero, the flow stops before its final report, or a report is missing or cannot be read. The figures below are from the flow bench of the CI run of 2026-12-24 (`signoff run signoff/ditcal.toml`, routed and extracted, both corners).

| Figure | Limit | Value | Worst at |
|---|---|---|---|
| setup_slack_ns | 0 or more | 28.413 | slow, cal_en to read_ready |
| hold_slack_ns | 0 or more | 0.238 | fast |
| route_violations | 0 | 0 | |

The routed block holds 3,500 cells besides its fill and tap cells, 401 of them flip-flops and 609 repair buffers (mostly for hold), with 34,417 um2 of cells at 51% utilisation. The run took 8 minutes 56 s of wall time beside the column's benches in CI, and about 3.5 minutes alone on three cores, so the bench `flow` in signoff/ditcal.toml has a time-out of 30 minutes. `signoff sim signoff/ditcal.toml flow` runs it alone and judges its rows. The reports are in build/flow/timing (slack tables, worst paths and the SPEF of each corner) and the flow's own logs in build/flow/logs.

## Verification

The function bench runs the whole column with this RTL in d_cosim (Icarus), from a supply ramp with every stored gate at 0 V, with the windowed scan off. Its read program is tests/cases/reads_function.mem. A corner takes 276 to 339 s of CPU time beside the other benches of the CI run of 2026-12-24.

The logic bench (`make logic`, or the configuration's bench logic) runs two tests in Icarus through benches/logic.py. tests/logic_tb.sv drives the sequencer with the column model (model/column_model.sv) at 16 light levels from 10 pA to 100 nA, scrambled over the rows, and counts as failures every read that decodes more than 0.13 decade from its row's light, every select of a row in its slot or guard, CALS and CALSB high together on a row outside reset, a first slot other than STARTUP_CYCLES after the release or a slot line that moves before it, CLAMPB other than high exactly where the row has rejoined since reset and is out of its slot, a scan read out of order or a free window row left unread, and a window row whose slot does not come round. tests/reset_tb.sv holds rst_n low with unknown inputs, releases it, and counts the output bits that are unknown during reset and for 200 cycles after release, at power-up and again in the middle of a scan. The script prints failures and reset_unknowns, and prints no figure where Icarus fails or a test stops before its end.

The rules test (`make sequencer-test`) checks the slot and read timing cycle by cycle at SLOT_SPACING 1024 and 768, and first checks that Icarus and Yosys both refuse SLOT_SPACING 512 and 685. Its CLAMPB rules are that the line is low wherever CALSB is low, high in hold once the row has rejoined after reset and low before, and rises exactly one cycle after CALSB.

The column's benches are plain ngspice decks in benches/ with a Python measurement script beside each, run by `signoff run signoff/ditcal.toml` at every corner. The spread bench calibrates every row twice before its reads. At 100 nA it then calibrates every row a third time while the host reads a free row every 34 cycles, so that some holds fall during a read and some with no row selected, and scans the column again. `make first-pass` runs it at ss_cold for sixteen more mismatch samples and lists them in doc/first-pass.md. The planted faults below are patches that the sign-off applies to a copy of the project, and each must fail its row.

| Fault | Slip | Caught by |
|---|---|---|
| buffer_rz_decimal_slip | the buffer's nulling resistor drawn 0.6 um long in place of 6 um | buffer_pm |
| gate_store_width_slip | the gate store entered 1 um wide in the pixel schematic in place of 10 um | model |
| guard_one_short | the guard counter loaded one cycle short, so a row can be selected in its guard | logic_bench |
| follower_gate_contact (core) | the follower's gate contact left out of layout/core.tcl | LVS |

## Curves

The plots are drawn by tools/plots.py (`make plots`) from its own `signoff sim` runs with the extracted core. doc/img/README.md gives each plot's corner, command and date.

![Transfer at three corners](img/transfer.png)

OUT against photocurrent 1.5 us after select at tt, ss_cold and ff_hot.

![Spread at tt](img/spread.png)

Offsets of the 64 pixels of four mismatch samples after calibration at tt, each from its own column's mean.

![Row-to-row step](img/step.png)

OUT for row-to-row steps from 10 pA to 100 nA and back at tt, with the samples at 1.5 us marked.

![Buffer loop gain](img/loop_gain.png)

Buffer loop gain and phase in unity gain into 2 pF at the three corners.

## Layout

layout/core.tcl draws the core in Magic (`make layout` writes build/core.gds). From the bottom, the core holds the column source (7 um high), a dummy tile, the sixteen pixel tiles and a second dummy tile, each 21.5 um wide, so the core is 21.5 um by 457 um. A pixel tile is 21.5 um by 25 um. Every tile is the same cell, and the dummy tiles repeat the pixel's wells and its edge devices (CG, ML, MK and MKC) with every terminal on a supply rail.

| Part of the tile | Contents |
|---|---|
| Lower left | CG and ML, gates facing down, under a VSS plate on met2 |
| Lower right | MF in its own well, tied to SF |
| Switch row | SG, SI and SR, then the collector well holding MCP, then SP, MC and MCN with their own p-tap |
| Row band | CALG, CALD, CALS, CALSB, CLAMPB, SELB and SEL on met2, at a pitch of 0.6 um |
| Upper half | MSN, then MSP, MKS, SV, MK and MKC in the VDD well |
| Vertical straps | COL, a VSS shield, IREF, VREF, VCL, VBK and VBC on met3, VSS and VDD on 1 um met1 rails, and VDD on a 3 um met4 strap |

No row line crosses G or PD, and COL runs on met3 above the row lines. A VSS strap on met3 runs between the COL and IREF straps, tied to the G plate in every pixel, because IREF is joined to G through the whole slot and COL moves at every read. It leaves 0.06 fF between the two. SEL and SELB are the top two lines of the band, under the select gate, with their risers either side of its COL strap. MK and MKC are drawn by the same procedure, and at the same place, as the column source's PM and PC.

An n-well collector at VDD lies between the log node's diffusions (SP's drain and MC's source, 0.29 um2) and the diffusions of G, D and IREF (SG, SI, SV and ML's drain), so that carriers generated on the log node's side are collected before they reach the stored gate. It rises beside ML from the tile's lower edge, steps under the switch row, rises between SR and SP into the upper VDD well, and carries on from that well to the tile's upper edge, so it is one well from the column source to the upper dummy. Its n+ tap meets VDD on the lower VDD line of met2. Because the wells close around SP, MC and MCN, these have a p-tap of their own.

The met4 strap keeps pixel 15 within 0.2 mV of pixel 0 on VDD. tools/vdd_drop.py (`make vdd-drop`) reads the rail, the strap and their stacks from build/core.gds, takes the sheet and cut resistances from the kit's Magic tech file, and solves the ladder with 2 uA drawn by each pixel's keep-alive unit. The figures below are from the drawn layout of 2026-12-23, not from the extraction, which holds capacitance only.

| VDD, pixel 15 against pixel 0 | Typical resistance (mV) | High resistance (mV) |
|---|---|---|
| Keep-alive units | 0.087 | 0.115 |
| Keep-alive units and all sixteen clamps at 10 uA, from reset to the first slots | 0.51 | 0.67 |

The array at the top of layout/core.tcl sets the size of every device, and the column source's PM and PC take MK's and MKC's sizes from it. Where the devices no longer fit the tile, the script stops and names each shortfall. A keep-alive unit of W 4 L 2 in four fingers (MK) with a cascode of W 4 L 1 in two (MKC) is 4.05 um too long for the 20 um tile. With tile_width set to 24.1 um as well, that core passes DRC in KLayout and Magic.

![The drawn core](img/core.png)

The whole core on its side, with the column source at the left and the upper dummy at the right.

![One pixel tile](img/tile.png)

Pixel 0, with the row band across the middle, CG and ML at the lower left, and MF at the lower right.

## Noise (estimate)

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

These figures are from `signoff sim signoff/ditcal.toml noise --corner tt,ss_cold,ff_hot` of 2026-12-23, with the core from its extraction and the buffer and bias block from the schematic. A corner takes about 2 s of ngspice analysis and 10 s of CPU time in all, most of it spent loading the kit for each of the four operating points. The bench has no row, so `signoff run` does not run it, and you run it with the command above.
