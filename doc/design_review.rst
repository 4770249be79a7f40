Design review
=============

The column plan was reviewed before design work began, by reviewers who had only the specification and the plan. A second reading of the plan raised five more cases, and two more faults were found in the first simulations of the column. Each finding below gives its failing case, its severity, the fix, and the test or run that covers it with that run's result.

The findings of the first review, the second reading and the first simulations (R1 to R11, S1 to S5, F1 and F2) give the first cut's runs: the leaf cells netlisted from xschem with estimated wire loads in cells/column.spice. Their figures of the conformity, spread, settling, buffer_ac, droop and function benches are from the configuration's run, ``signoff run signoff/ditcal.toml`` of 2026-12-22. Figures of buffer_dc, bias_dc, source_match, pixel_cal and guard are from ``make review`` (``signoff sim`` of those benches at the three corners) on the same day. The rules test is ``make sequencer-test``. A single bench can be repeated with ``signoff sim signoff/ditcal.toml BENCH --corner CORNER``.

The findings of the layout review (R12 to R16) and of the review of the first cut (V1 to V5) give the runs of 2026-12-23, with the core (sixteen pixels and the column source) simulated from its Magic extraction with capacitance and the buffer and bias block from the schematic. Their column figures come from ``signoff run signoff/ditcal.toml`` of that day, and the drawn core's from ``signoff run signoff/core.toml``. The last such run, in ``bash .ci/run`` on a clean clone with the model, the windowed scan and the sequencer's flow built, ended in SIGNOFF PASS for both. The findings of the model (M1, M2) give that run and ``make frame``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - R1
     - high
     - With the select switch in the follower's well, a bright row in its slot drives its PD below VSS, and the COL-side junction of its select switch forward-biases and takes the column current. A 10 pA read elsewhere is over 2 decades low.
     - Transmission-gate select, lvt pfet in a VDD well. Keep-alive switch MKS on the supply side of MK.
     - function bench, reads of the 10 pA, 1 nA and 100 nA rows during the 100 nA row's slot against the same reads with cal_en low: difference 0.007, 0.029 and 0.034% of swing at tt, ss_cold and ff_hot (target 0.2%). The 100 nA row is the one calibrating, so the bright read is the 54 nA row.
   * - R2
     - high
     - A read granted just after a slot samples a log node that is still recovering from its 48.5 us float (9 to 40 mV low at 100 pA to 1 nA).
     - Reads of a row wait through its slot and a guard after it (now 5120 cycles, see S4).
     - function bench, reads of the 100 pA, 300 pA and 1 nA rows at the first allowed cycle after their guard: the 117 pA, 398 pA and 736 pA rows (the levels nearest 100 pA, 300 pA and 1 nA) decode within 0.067, 0.025 and 0.046 decade at tt, ss_cold and ff_hot (limit 0.13). The guard is now 5120 cycles (S4). Rules test (make sequencer-test): no select of a row in its slot or guard, 125 passed, 0 failed.
   * - R3
     - high
     - A pfet_01v8 follower puts COL at 1.6 V at ss_cold, above the cascode source's ceiling.
     - MF is pfet_01v8_lvt, WL 40 um2, in weak inversion. VREF is 0.45 V.
     - conformity bench at each corner prints COL at 10 pA and 100 nA, VDD minus COL, and the smaller Vsd minus Vdsat of the column source's main and cascode devices: COL 1.085 to 0.792 V, 0.715 V under VDD and 64.8 mV of headroom at tt; 1.200 to 0.959 V, 0.500 V and 56.8 mV at ss_cold; 0.933 to 0.617 V, 0.967 V and 75.8 mV at ff_hot (target 50 mV). MF's own Vsd is its SF level, far above its Vdsat.
   * - R4
     - high
     - A pfet_01v8 mirror load caps the buffer's input range near 1.15 V at ss_cold, inside the COL range.
     - lvt first-stage load.
     - buffer_dc, unity-gain sweep from 0.5 to 1.4 V, worst error over the COL range: 0.136, 0.327 and 0.125 mV at tt, ss_cold and ff_hot (limit 0.5 mV).
   * - R5
     - high
     - At ngspice's default gmin of 1e-12 S the simulator adds about 0.8 pA on G, and droop reads 5 to 6 mV.
     - Every bench sets gmin to 1e-15 in the configuration's spice options.
     - droop bench at 70 C: 0.408, 0.405 and 0.414 mV over 1 ms at tt, ss_cold and ff_hot, all at 70 C, from 72 fA of leakage on 174 fF (limit 3 mV, target 1 mV). The window opens 50 us after the join, once the log node is back from its float.. The same deck at gmin 1e-12, run once at ff_hot: 3.13 mV and 832 fA against 1.23 mV and 72 fA (doc/notes, stored-gate droop at the simulator's default gmin).
   * - R6
     - high
     - The source-driven log load's slope is 61.5 to 75.8 mV/decade over temperature, outside the first plan's slope window.
     - The typical-only row is the swing, 200 mV or more.
     - conformity bench, slope and swing per corner: 73.5, 60.1 and 78.9 mV/decade and a swing of 293.6, 241.5 and 316.0 mV at tt, ss_cold and ff_hot (swing limit 200 mV at tt).
   * - R7
     - medium
     - ML at W/L 4 and the switch drops used 65% of the conformity limit.
     - ML W/L 16, SR and SP under 2 and 5 kOhm, VREF under 3 kOhm.
     - conformity bench, residual of each point and v(MS) minus v(VREF) at the end of the brightest row's slot: conformity 2.70, 1.59 and 2.38% of swing at tt, ss_cold and ff_hot (limit 3%). The residuals form a bow, -7.9 mV at both ends at tt, from ML's body effect. v(MS) minus v(VREF) is -0.02, -0.03 and -0.01 mV.
   * - R8
     - medium
     - A keep-alive current 2% away from the column current kicks the log node at select, and 40% of the kick shows between 1.5 and 5 us at 1 nA.
     - MF in weak inversion. MK and MKC are the column source's main and cascode units.
     - settling bench, steps onto 1 nA at ss_cold: 0.012% of swing at ss_cold (0.017% and 0.015% at tt and ff_hot, limit 0.2%). source_match, pixel keep-alive current against the column source over the COL range (nominal devices): under 0.001% at every corner. Mismatch is not in this check; the spread and settling samples carry it.
   * - R9
     - low
     - SV's leakage during calibration adds to the 1 nA reference at ff_hot.
     - SV has L of 1 um.
     - pixel_cal, I(SV) in the calibration state: 0.0016, 0.00084 and 0.070 pA at tt, ss_cold and ff_hot (target under 20 pA).
   * - R10
     - medium
     - A read granted at a slot's end runs into the next slot, and reset during a slot leaves G precharged.
     - A slot waits while its row is selected, and a calibration pass follows reset before any read.
     - Rules test in Icarus (make sequencer-test), read requests swept over the last 20 cycles of each slot and reset at slot cycles 1, 3 and 200: 125 passed, 0 failed
   * - R11
     - medium
     - The function bench with transistor row drivers was estimated at 5 to 10 minutes or more per corner.
     - Row lines come from bridges with a standard cell's edge and output resistance, and the darkest rows calibrate first.
     - function bench CPU time: 182, 180 and 173 s of CPU time at tt, ss_cold and ff_hot for 5.1 ms of simulated time (the README gives it too).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - S1
     - medium
     - An ascending windowed scan behind the calibration slots waits at every row for the guard of the row before and runs 64 times too slowly.
     - Not built yet. The windowed scan needs its own calibration schedule (for example all rows in one burst).
     - Listed as open (windowed_scan).
   * - S2
     - high
     - Back-to-back reads of one row could keep its slot from ever starting, and G would droop by about 90 mV over 100 ms.
     - A due slot lets the running read finish, starts, and holds further reads of that row through its slot and guard.
     - Rules test, the same row requested back to back over several rounds: 2179 reads of row 1 back to back over three rounds, slot period 16397 cycles (13 cycles late from the running read), no select in its slot or guard, 125 passed, 0 failed.
   * - S3
     - high
     - After power-up a dark row calibrated last is read before its log node has settled, 0.4 decade too bright.
     - No read is granted until 20000 cycles (2 ms) after the first calibration pass.
     - function bench, the 10 pA pixel on the row calibrated last and read first: first read decodes within 0.103, 0.043 and 0.080 decade at tt, ss_cold and ff_hot.
   * - S4
     - high
     - A dark log node loses charge to MS at the join (MS left at VREF) and to SP's channel at the slot start, about 10 mV at 10 pA, and half of it is left at the guard's end.
     - CALSB rises at cycle 685, 200 cycles after SR opens, so that ML charges MS up to a dark level before the join. SP is narrowed to W 0.42, and the guard is 5120 cycles.
     - guard bench, 10 pA log node at the end of the guard: 1.55, 1.16 and 1.80 mV at tt, ss_cold and ff_hot with a guard of 5120 cycles; before the fix 10.7, 10.3 and 11.9 mV. The function bench's read of the 10 pA row at its guard end is 1.44, 0.97 and 1.63 mV below its settled read. (budget 2 mV, open as guard_budget).
   * - S5
     - medium
     - A host cannot tell whether a read that must wait was taken.
     - New output read_ready. A read is taken on the edge where read_req and read_ready are both high.
     - Rules test: read_ready and the taking of reads are checked in every read case of the 125 checks, which all pass.

Faults found in simulation
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - F1
     - high
     - At power-up the follower's well, tied to SF, pumps a floating dark log node to about 1.1 V, from where only its photocurrent can bring it down (about 8 ms at 10 pA). The first conformity run read 10 pA as 1.47 V.
     - In reset every row holds CALS and CALSB high, so SR and SP tie each log node to VREF. Outside reset they are never on together.
     - conformity and function benches from a supply ramp: the 10 pA row reads 1.085 V at tt against 1.47 V before the fix, and the function bench's first read after power-up decodes within 0.103 decade at tt.
   * - F2
     - medium
     - The kit's W 0.42 L 20 model bin fails its parameter check at ss, which stopped every column bench at ss_cold.
     - The 1 nA cascade's narrow devices are W 0.5.
     - bias_dc at every corner: IREF 0.94, 1.24 and 0.98 nA at tt, ss_cold and ff_hot.


Findings of the layout review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - R12
     - high
     - A row is busy for 5805 cycles of every 16384-cycle round. With slots in row order, a window of neighbouring rows has no readable row for hundreds of microseconds a round.
     - Slots in stride-7 order, so neighbouring rows' slots are 7168 or 9216 cycles apart at the default spacing. A one-row window's 35% is a stated cost.
     - logic bench (``signoff sim signoff/ditcal.toml logic --corner tt``, the RTL with the column model in Icarus), continuous scan over one round at SLOT_SPACING 1024 with cal_en high: the least-read row of windows of 1 to 6 rows and of the full window is read at 403.7, 312.5, 184.3, 153.8, 117.2, 100.7 and 38.5 kHz. Every window of two rows or more reads back to back (625 kHz) and never pauses for longer than one read (1.6 us). The one-row window stops for 582 us once a round, and its row calibrates in that time. 0 failures. The table is in Windowed scan rates.
   * - R13
     - medium
     - At SLOT_SPACING at or under the join cycle (685) the slot counter is too narrow, and at 513 to 685 no read is ever taken.
     - Reject such a spacing at elaboration and size the counter from the larger of the two.
     - ``make sequencer-test``: Icarus and Yosys (read_slang) both stop with the sequencer's own error at SLOT_SPACING 512 and 685 and elaborate 686. The rules test then gives 125 passed, 0 failed at SLOT_SPACING 1024 and at 768. The calibration schedule sweep (``make schedule``) starts at 768.
   * - R14
     - medium
     - The model's only random term was the follower's offset, which would report about 0.6 of a frame's fixed-pattern noise.
     - Per-pixel offsets at three levels from a mismatch simulation of the pixel, per-column buffer and source offsets, and a comparison with a spread sample.
     - ``make frame`` (tools/frame.py, doc/frame.md) at tt: a frame of 64 columns through the model behind one sequencer. The pool of 128 calibrated pixels from eight spread samples (seeds 210001 to 210008) gives 1.64, 1.63 and 1.54 mV at 10 pA, 1 nA and 100 nA, against 1.41, 1.43 and 1.46 mV in the spread bench's own tt sample 1. Per column: buffer 2.39 mV (32 samples), column source 1.43 mV (32 samples), bias block 10.3 mV (32 samples). Frame sigma 3.1 mV (1.1% of swing) with one bias block for all columns, 11.0 mV (4.0%) with one for each column; droop and the tail of the dip add 0.002 and 0.38 mV at 10 pA (finding M1).
   * - R15
     - medium
     - Identical dummy tiles above and below the column would join COL, IREF, VREF and VBK through their own switches, so LVS would find 237 devices against 211 and the dummies' row-line gates would float.
     - A separate dummy cell whose devices are tied to their own rails, with the straps passing through it.
     - ``signoff run signoff/core.toml``: LVS of the drawn core against cells/core.spice with the pixel and column source netlists matches, and DRC in KLayout and Magic has no error.
   * - R16
     - high
     - The column's configuration is of kind models, which has no DRC, LVS or extraction, so the drawn core and its layout fault would be judged by nothing.
     - signoff/core.toml of kind analog with the locked signoff/core.limits.toml, a droop deck of the core alone, coupling rows read from the extracted netlist, and a layout fault aimed at LVS.
     - ``signoff run signoff/core.toml``: SIGNOFF PASS. Droop of the extracted core 0.23 mV over 1 ms at 70 C at each corner (limit 3 mV). Coupling to G from SEL 0.0018 fF, SELB 0.0014 fF, COL 0.0115 fF and IREF 0.0015 fF, and 0 from CALS and CALSB to G and from SEL and SELB to PD, worst pixel (limit 0.05 fF each). The planted fault (follower gate contact left out of layout/core.tcl) fails LVS.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - V1
     - high
     - Conformity at ss, 1.9 V, 0 C was 3.70% of swing (limit 3), and 2.70% at tt. The stored gate moved with the log node after the join by 4% to 14% of its step, and the select gate's drop changed with the COL level.
     - ML is W 16 L 0.35 (was L 1), so its channel charge is small, and the gate store CG is W 10 L 4 (40 um2, about 300 fF). Both halves of the select gate are W 4 (was W 1). The spice options set chgtol to 1e-16 C, because the default of 1e-14 C scattered the stored gates by up to 8 mV in the simulator (doc/notes, stored gates scattered by the simulator's charge tolerance; bend of the column transfer).
     - Conformity on the extracted column: 0.86, 0.98 and 1.60% of swing at tt, ss_cold and ff_hot, and 1.34% at ss, 1.9 V, 0 C, a row of the project's configuration (limit 3, target 2.1). Function row 0.054, 0.041 and 0.081 decade (target 0.09). Probe bench at tt: G moves by 7.1 mV while the log node falls by 274 mV from 10 pA to 100 nA (2.6%), and the select gate drops 1.5 to 4.5 mV; at ss_cold 4.1 to 8.2 mV, and at ss, 1.9 V, 0 C 3.4 to 5.1 mV with G moving by 2.5% of the log node's step. The crossings (doc/crossings.md) give 1.07% at ss with resistors and capacitors low and 1.57% at ff with them high.
   * - V2
     - high
     - CI failed on a second machine: the function bench did not finish in 10 minutes at tt and ss_cold, each spread sample took about 6 minutes, and the whole run 25 minutes.
     - Every row bench samples at PWL corners of its row lines, which are breakpoints, and runs with a 2 us (conformity, function) or 10 us (settling, spread) maximum step. The function bench's clock runs inside Icarus and d_cosim's delay covers a whole step (doc/notes, row benches bound to the machine by their time step). The row benches start from a settled log node.
     - CPU time of each bench, printed by the bench as cpu_s in the run above with six benches at once on the extracted core: function 184, 177 and 180 s at tt, ss_cold and ff_hot; spread 107 to 124 s a sample; conformity 53 to 58 s; settling 40 to 52 s. On the schematic the function bench took 65 s at tt. The whole configuration took 8 minutes on six cores. Each bench's time-out is at least three times its slowest corner.
   * - V3
     - medium
     - Spread at tt, sample 1, was 1.58 mV sigma at 10 pA but 3.14 mV at 1 nA and 2.82 mV at 100 nA, and missed the stretch row (1.08%).
     - The term was the select gate's drop, whose halves at W 1 have a large threshold spread and share the column current according to the COL level. The gate is now W 4 (doc/notes, per-pixel term of the select gate).
     - Today's pixel with only the select gate put back to W 1 reads 1.58, 3.20 and 2.99 mV at tt, sample 1. With W 4, spread on the extracted column over the four samples at each corner: 0.42 to 0.70% of swing at tt, 0.49 to 0.76% at ss_cold and 0.42 to 0.70% at ff_hot (stretch limit 1%).
   * - V4
     - medium
     - The VREF follower in the bias block is a feedback loop whose stability was not shown.
     - CX, a MIM capacitor of 8 by 8 um from X to VSS, sets the dominant pole (doc/notes, VREF follower phase margin without compensation).
     - vref_loop bench, loop gain broken at the follower's feedback with the extracted core's lines and one row in its diode phase: 70.8, 72.8 and 68.9 degrees at tt, ss_cold and ff_hot (project row vref_pm, at least 60). vref_step bench, VREF after the precharge charge of a slot start: back within 0.1 mV in 0.058, 0.056 and 0.160 us, with one overshoot (project row vref_settle, at most 1 us). At the four crossings 68.8 to 72.9 degrees.
   * - V5
     - low
     - tools/review_checks.py judged bench figures against bounds, which is the sign-off's job.
     - The script and its test are removed. Its bounds are project rows of signoff/ditcal.toml (buffer_range, vref_rout, source_match, sv_leak, guard_error), judged by ``signoff run``.
     - buffer_range 0.14, 0.33 and 0.13 mV (at most 0.5); vref_rout 699, 619 and 850 Ohm (at most 3000); source_match under 0.0002% (at most 2); sv_leak 0.0016, 0.0008 and 0.070 pA (at most 20); guard_error 1.31, 1.43 and 1.45 mV (at most 2), at tt, ss_cold and ff_hot.

Faults found on the drawn core
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - F3
     - medium
     - On the extracted core, reads of other rows during the 100 nA row's slot differed from the same reads at cal_en low by 0.25, 0.22 and 0.28% of swing (target 0.2%), because COL and IREF reached each stored gate through 0.49 and 0.27 fF.
     - A VSS plate on met2 covers CG, ML and the G wiring (doc/notes, column and reference coupling to the stored gate). COL and IREF to G are rows of the core's configuration.
     - function bench on the extracted core: 0.007, 0.016 and 0.029% of swing at tt, ss_cold and ff_hot.
   * - F4
     - low
     - On the extracted core the column drew 111.0 uA at tt against 103.1 uA on the schematic, because the kit's models are binned by finger width and the schematics gave the current units as one wide device.
     - The schematics state the drawn fingers with the kit's mult parameter, the bias block's units too (doc/notes, column current set by the model bin of one wide device).
     - function bench on the extracted core at tt: 102.5 uA (limit 200). Headroom of the column source, drop less saturation voltage: 72, 64 and 84 mV at tt, ss_cold and ff_hot (target 50).

Findings of the model
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - M1
     - medium
     - In a frame of columns that each carry their own bias block, the bias block's mismatch moves all sixteen pixels of a column together: VREF varies by 10.3 mV sigma at tt and the 1 nA reference by 4%, so the frame's fixed pattern is 11.0 mV sigma (4.0% of swing) against 3.1 mV (1.1%) with one bias block shared by all columns.
     - None in the column, whose rows all hold with its own bias block. The datasheet tells the user to share one bias block between the columns of a sensor, or to take out column offsets after the ADC.
     - ``make frame`` (doc/frame.md), frames with a shared bias block and with one for each column.
   * - M2
     - medium
     - With its log law fitted on the extracted core, the model followed every change of the pixel, so a gate store entered at a tenth of its width in the pixel schematic still agreed with the extracted column within 1.1 mV. The model row could not catch a schematic that no longer matched the layout (doc/notes, column model against the column).
     - The pixel block runs sixteen schematic pixels with estimated wire loads, the follower and buffer come from the extracted core, and the column is extracted. The planted fault tests/faults/gate_store_width.patch enters CG 1 um wide.
     - model bench (``signoff run signoff/ditcal.toml`` in CI): 2.21, 1.78 and 3.66 mV at tt, ss_cold and ff_hot (limit 5), mostly an offset by which the extracted log node sits above the schematic's. The planted fault gives 65 mV at tt (``signoff sim`` on a patched copy), and the same run's faults check finds the row failed with it.

Findings of the review of the built column
------------------------------------------

The column with its drawn core was run by reviewers with cases that the project had not run (W1 to W9). The rows below give the fixes for W1 to W6 and W9 and the runs that cover them. Their figures come from ``bash .ci/run`` on a clean clone on 2026-12-23 (``signoff run signoff/ditcal.toml``, where every row but clamp_leak gave its figure, and ``signoff run signoff/core.toml``, SIGNOFF PASS), with the core simulated from its Magic extraction and the buffer and bias block from their schematics. W7 and W8 concern columns in an array and the model, and are not built yet. W10, a slot held while the host reads other rows, was found after that run, and its figures come from ``bash .ci/run`` on a clean clone on 2026-12-24 (both configurations SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run and result
   * - W1
     - high
     - One pixel at 10 uA sat below VSS in reset, before its first slot and after it. SR and SP turned on from their PD side and held VREF below 0 V until that row's slot, so every row calibrated before it read 601 to 677 mV off at tt.
     - A clamp MC in each pixel from VDD to PD, switched on by the new row line CLAMPB in reset, until the row's first join and in every slot, with its gate at VCL from a replica diode in the bias block (doc/notes, log node below VSS under overload and in the slot). SV widened to W 0.55, L 0.5 to carry 10 uA in hold at ss_cold. One idle cycle after every read, so the row read after an overloaded one meets COL from above (doc/notes, read after an overloaded row).
     - overload bench: other rows within 0.05 to 0.127 mV of their reads without the overload (row overload_shift, limit 0.5), the overloaded row 190.5 to 206.3 mV beyond the 100 nA row (overload_level), lowest log node 39.5 to 61.0 mV with 10 uA (pd_floor_overload). Records of sixteen rows at 1 uA and one row at 100 uA: doc/overload.md (``make overload-record``).
   * - W2
     - high
     - In every slot a log node above about 1 nA floated below VSS (-0.32 V at 100 nA at ff_hot) for about 68 us, where on silicon its photodiode injects into the substrate beside the stored gates.
     - The same clamp holds PD in the slot. An n-well collector at VDD lies between the PD diffusions and those of G, D and IREF in every tile.
     - overload bench: lowest log node through reset, slots and reads 263.7 to 282.4 mV with the brightest row at 100 nA (pd_floor). clamp_leak bench: the clamp moves a 10 pA log node by 0.386 and 0.388 mV at ss, 1.7 V and ff, 1.9 V, 70 C (row clamp_leak, limit 0.5, schematic pixel). Core DRC and LVS clean with the collector.
   * - W3
     - high
     - A mismatch sample at ss_cold with another seed read 1.088% of swing, row 0 7.3 mV low, because the first slot came before the IREF line had charged.
     - The sequencer waits STARTUP_CYCLES (4000) after reset release before its first slot, sized with 200 fF on IREF and VREF at ss_cold (doc/notes, first slot before the IREF line has charged). Every column bench and the model bench start their first slot where the sequencer does. The spread bench calibrates twice and prints the largest change of a stored gate between the passes.
     - spread bench, 4 samples at every corner: first_pass 0.105 to 0.294 mV (limit 0.5), spread 0.336 to 0.756%. Seeds 5 to 12 at ss_cold, 16 samples on the extracted core: every sample met, spread at most 0.865% and first-pass change at most 0.266 mV (doc/first-pass.md, ``make first-pass``). Logic bench: no slot line moves during the wait.
   * - W4
     - high
     - Settling, signed off at 0.025% on nominal devices, was 0.121 to 0.214% of swing with mismatch, worst on steps onto 1 nA rows, because the keep-alive unit and the column source differed by about 2.6% sigma. source_match compared two nominal stacks.
     - The keep-alive unit, the column source's main device and every VBK copy are one finger of W 4, L 7, and the VBK diode is four such units at 8 uA, so the charge that the selected unit drains into VBK moves it less (doc/notes, settling with mismatch, and keep-alive charge on VBK). source_match is a per-sample figure. MF's comment gives its moderate inversion (gm/Id 16.2 /V at tt).
     - settling bench with 4 mismatch samples at every corner: 0.053 to 0.083% (row settling_mismatch, limit 0.2, design target 0.1 met). source_match, 4 samples at every corner: 0.14 to 0.80% (limit 2).
   * - W5
     - medium
     - Conformity at ss, 1.7 V, 70 C was 2.25% of swing, the worst legal corner found.
     - A row of the column's configuration.
     - conformity bench at ss, 1.7 V, 70 C: 2.09% (row conformity_ss_1v7_70, limit 3).
   * - W6
     - medium
     - The coupling rows took only a pixel's own row lines, and CALG coupled 80 aF to PD with no row.
     - The coupling bench takes the worst over every row's lines of each kind, with rows for CALG, CALD and CLAMPB to G and to PD.
     - coupling bench on the extracted core: CALG to G 0.0199 fF, CALD to G 0.0042 fF, CALG to PD 0.0020 fF, CLAMPB to PD 0.0045 fF, the rest 0.0138 fF or less (limit 0.05 each). A test case puts the worst capacitor on another row's line.
   * - W9
     - low
     - Pixel 15 sat about 1 mV below pixel 0 on VDD, the VBC diode was one finger of W 8 against cascode units of two W 4 fingers, the datasheet gave neither the photodiode's dark current nor its capacitance, and the core picture showed only its lower end.
     - A 3 um met4 VDD strap over the met1 rail (doc/notes, VDD rail drop). The VBC diode is two fingers of W 4. The datasheet gives the dark current and capacitance. doc/img/core.png shows the whole core and doc/img/tile.png one tile.
     - ``make vdd-drop`` on the drawn core: pixel 15 0.087 mV below pixel 0 with typical and 0.115 mV with high sheet resistance (target 0.2).
   * - W10
     - high
     - Holds during host reads left stored gates up to 8 mV off, as COL coupled 5.2 fF to IREF.
     - VSS met3 strap between COL and IREF.
     - spread_background 0.75%, background_gate 0.53 mV, col_to_iref 0.060 fF.
