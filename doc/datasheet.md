# Ditcal logarithmic pixel column

Ditcal is one column of a logarithmic image sensor on SKY130. Its sixteen pixels convert photocurrents from 10 pA to 100 nA, four decades, into a voltage that falls by about 68 mV per decade at 27 C, and its buffer drives that voltage onto the 2 pF sampling capacitor of the next stage within 1.5 us of row select. Each pixel calibrates itself in the background against a 1 nA column reference, which removes the threshold and body effect of its log load. Any row can be read at any time, also while another row calibrates, and a windowed scan reads a block of rows continuously.

```
   IBIAS 5 uA ─► bias ──► VBK, VBC ──► column_source ──┐ (2 uA into COL)
                   ├────► IREF 1 nA ─────────────┐      │
                   ├────► VREF 0.45 V ─────────┐ │      │
                   └────► VBN (buffer)         │ │      │
  photodiode ─► PD[r] ┐                        │ │      │
  sequencer ─► row    ├─ pixel r (x16, core) ──┴─┴──────┴── COL ─► buffer ─► OUT ─► 2 pF
  drivers  (6 lines) ─┘
```

## How it works

Each pixel has a subthreshold NMOS load ML whose source is the log node PD, where the photodiode connects. In its calibration slot the pixel disconnects PD, ties ML's source to VREF, and lets ML's gate settle as a diode at the 1 nA reference current. The gate voltage is then held on CG, a 40 um2 inversion-mode capacitor. After the slot ML carries the photocurrent, so PD reads VREF at 1 nA in every pixel and moves by one step per decade of light whatever ML's threshold.

A lvt PMOS follower MF in its own n-well reads PD, and a transmission gate puts it onto the column line COL when the row is selected. The cascode column source loads the selected follower with 2 uA. Every idle follower is held at the same current by a keep-alive unit of the column source, so row select does not move the follower's gate charge. A two-stage Miller buffer with an NMOS input pair, in unity gain, drives OUT. The bias block derives VREF, IREF and every bias voltage from one 5 uA bench current.

The sequencer (rtl/sequencer.sv) runs from a 10 MHz clock. It calibrates one row per slot, in stride-7 order so that neighbouring rows never calibrate together, and grants reads of rows that are neither in their slot nor in the guard after it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, 0 to 70 C |
| IBIAS | input | 5 uA into the pin |
| PD[15:0] | analog | log nodes, where the photodiodes connect (150 fF of junction each is assumed) |
| SEL, SELB, CALG, CALD, CALS, CALSB [15:0] | input | row lines from the sequencer, through standard-cell drivers |
| OUT | output | buffer output, into the 2 pF sampling capacitor |

| Sequencer port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low, released through a two-stage synchronizer |
| cal_en | input | 1 | background calibration; the first pass after reset runs whatever its value |
| read_req, read_row | input | 1, 4 | one read of a row, taken when read_ready is high |
| read_ready, read_grant | output | 1, 1 | a read can be taken this cycle; a read was taken |
| win_en, win_first, win_last | input | 1, 4, 4 | windowed scan of rows win_first to win_last |
| sel, selb, calg, cald, cals, calsb | output | 16 each | row lines |
| sample, sample_row | output | 1, 4 | strobe at 1.5 us after select, and the row sampled |

## Timing

A calibration slot starts every 1024 cycles (SLOT_SPACING), so a round of sixteen slots takes 1.64 ms. Within its slot a row goes through the steps below, and its guard of 5120 cycles follows, while the dark log node recovers from the slot.

| Cycle in slot | Row lines | Effect |
|---|---|---|
| 0 | CALSB low | PD leaves ML |
| 1 | CALG high | G joins D, which is still at VDD |
| 2 | CALD high | D moves from VDD to IREF |
| 3 | CALS high | ML's source goes to VREF, and the diode settles at 1 nA |
| 483 | CALG low | G is held |
| 484 | CALS low, CALD low | D returns to VDD |
| 685 | CALSB high | PD returns to ML, and the guard begins |

A read raises SEL and lowers SELB on a clock edge, gives the sample strobe 15 cycles later (1.5 us), and ends after 16 cycles, when the next read may start on the same edge. A read of a row in its slot or guard waits until the row is free, and a slot that falls due during a read of its row waits for the read to end. SLOT_SPACING must be larger than 685, the join cycle, and the sequencer fails at elaboration otherwise.

After reset every log node is tied to VREF (CALS and CALSB high) until its row's first slot. The sequencer completes one calibration pass and then waits 20000 cycles (2 ms), while the darkest log nodes settle, before read_ready first rises. From power-up the column is ready 3.9 ms after reset is released.

With win_en high the sequencer reads rows win_first to win_last in order, wrapping past row 15 where win_first is larger than win_last, one read every 16 cycles. A row in its slot or guard is skipped and read as soon as it is free, and sample_row names every row sampled. read_req is ignored while win_en is high.

## Results

The table gives every row of the specification and of the project's own configuration at every corner, with the worst margin. tt is 1.8 V and 27 C, ss_cold slow transistors at 1.7 V and 0 C with high resistance and capacitance, and ff_hot fast transistors at 1.9 V and 70 C with low resistance and capacitance. The droop row runs at 70 C at every process and supply corner. "Extracted core" means that the sixteen pixels and the column source are simulated from the Magic extraction of the drawn core, with the buffer and bias block from their schematics. Mismatch rows take the worst of four fixed-seed samples of sixteen pixels. A margin is the distance to the limit, and in parentheses its share of the limit.

<!-- results table: generated by tools/datasheet.py, do not edit by hand -->
<!-- end of results table -->

The rows mean the following.

| Row | Meaning |
|---|---|
| conformity | largest distance of OUT from a best-fit line against log light, 10 pA to 100 nA, 1.5 us after select, as a share of the swing |
| conformity_ss_1v9 | the same at the crossing of slow transistors with 1.9 V at 0 C |
| swing | change of OUT from 10 pA to 100 nA at tt |
| spread, spread_stretch | sigma of the sixteen pixels' outputs after calibration, worst of 10 pA, 1 nA and 100 nA |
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

![Lower end of the core](img/core.png)

The column source, the lower dummy and the first pixel tiles of the drawn core. Each tile is 20 um by 25 um.

## Noise

The noise below is an estimate from ngspice's .noise analysis. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of this clocked circuit cannot be simulated directly. The noise bench (benches/noise.sp) holds one row in its read state, with its stored gate at the value that calibration stores, and integrates the noise of OUT from 1 Hz to 1 GHz. Everything up to where the buffer's noise has fallen away folds into the 2 pF sample. The figure leaves out the noise that each slot samples onto the stored gate and holds until the next slot, so you should treat it as the read noise, not the whole temporal noise.

| Photocurrent | tt (uV rms) | ss_cold (uV rms) | ff_hot (uV rms) |
|---|---|---|---|
| 10 pA | 318.5 | 282.3 | 397.1 |
| 1 nA | 349.6 | 308.0 | 399.1 |
| 100 nA | 320.5 | 288.9 | 368.3 |

From `signoff sim signoff/ditcal.toml noise --corner tt,ss_cold,ff_hot` of 2026-12-23, extracted core. About a third of the noise power comes from the bias block, through VBN, VBK and VBC, which carry only their wire capacitance. The README gives the split between the blocks.
