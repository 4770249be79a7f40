// Row sequencer rules testbench

`timescale 1ns / 1ps

module sequencer_tb;

    parameter int SLOT_SPACING = 1024;
    parameter int SETTLE_CYCLES = 20000;
    parameter int STARTUP_CYCLES = 4000;

    localparam int ROWS = 16;
    localparam int STRIDE = 7;
    localparam int GUARD_CYCLES = 5120;
    localparam int JOIN = 685;
    localparam int FIRST_READ = JOIN + GUARD_CYCLES;
    localparam int IDLE = 1 << 30;
    localparam int ROUND = ROWS * SLOT_SPACING;
    localparam int LONGEST_WAIT = STARTUP_CYCLES + ROUND + SETTLE_CYCLES + FIRST_READ;
    localparam int RELEASE_EDGES = 3;

    logic            clk = 1'b0;
    logic            rst_n = 1'b1;
    logic            cal_en = 1'b1;
    logic            read_req = 1'b0;
    logic [3:0]      read_row = '0;
    logic            win_en = 1'b0;
    logic [3:0]      win_first = '0;
    logic [3:0]      win_last = '0;
    logic            read_ready;
    logic            read_grant;
    logic [ROWS-1:0] sel, selb, calg, cald, cals, calsb, clampb;
    logic            sample;
    logic [3:0]      sample_row;

    sequencer #(.SLOT_SPACING(SLOT_SPACING), .SETTLE_CYCLES(SETTLE_CYCLES), .STARTUP_CYCLES(STARTUP_CYCLES)) dut (.*);

    always #50 clk = !clk;

    // Results
    int cycle = 0;
    int passed = 0;
    int failed = 0;

    task automatic give_up(input string reason);
        $display("FAIL %s (cycle %0d)", reason, cycle);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sequencer rules test stopped");
    endtask

    task automatic check(input string name, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s (cycle %0d)", name, cycle);
        end
    endtask

    // Reference state, updated at every falling edge
    int start_cycle [ROWS];
    int rise_cycle [ROWS];
    int slot_row = -1;
    int read_age = IDLE;
    int granted_row = 0;
    int slot_starts = 0;
    int calibrated [$];
    bit pass_seen = 1'b0;
    int pass_end_cycle = 0;
    logic [ROWS-1:0] calsb_before = '1;
    logic [ROWS-1:0] clampb_before = '0;
    logic [ROWS-1:0] joined = '0;
    int release_cycle = -1;
    int first_start_cycle = -1;

    // Per-cycle rule violations
    int cycles_checked = 0;
    int bad_unknown = 0;
    int bad_cals_overlap = 0;
    int bad_select_in_slot = 0;
    int bad_one_hot = 0;
    int bad_no_gap = 0;
    int select_run = 0;
    int bad_read_shape = 0;
    int bad_slot_shape = 0;
    int bad_early_read = 0;
    int bad_reset_state = 0;
    int bad_ready = 0;
    int bad_clamp_in_slot = 0;
    int bad_clamp_hold = 0;
    int bad_clamp_rise = 0;
    int reset_cycles_checked = 0;

    // Reset synchronizer, released at the third edge after rst_n rises
    int release_edges = 0;
    bit take_expected = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_edges = 0;
        else if (release_edges < RELEASE_EDGES) release_edges++;
    end

    // A read is taken at the edge where read_req and read_ready are both high
    always @(posedge clk) take_expected = read_req && read_ready;

    task automatic clear_reference();
        for (int r = 0; r < ROWS; r++) begin
            start_cycle[r] = -IDLE;
            rise_cycle[r] = -IDLE;
        end
        slot_row = -1;
        read_age = IDLE;
        calibrated.delete();
        pass_seen = 1'b0;
        calsb_before = '1;
        clampb_before = '0;
        joined = '0;
        release_cycle = -1;
        first_start_cycle = -1;
    endtask

    initial clear_reference();

    function automatic int slot_age(input int row);
        return cycle - start_cycle[row];
    endfunction

    // Slots run in stride-7 order, starting at row 6 after reset
    function automatic int slot_order(input int position);
        return (ROWS - 1 + STRIDE * (position + 1)) % ROWS;
    endfunction

    function automatic int row_of(input logic [ROWS-1:0] lines);
        for (int r = 0; r < ROWS; r++) if (lines[r]) return r;
        return -1;
    endfunction

    // Icarus gets $isunknown wrong on a concatenation, so reduce with XOR instead
    function automatic bit outputs_unknown();
        return (^{read_ready, read_grant, sel, selb, calg, cald, cals, calsb, clampb, sample, sample_row}) === 1'bx;
    endfunction

    // In reset, SR and SP of every row tie the log node to VREF, and every clamp is on
    function automatic bit reset_state();
        return sel == '0 && selb == '1 && calg == '0 && cald == '0 && cals == '1 && calsb == '1 &&
               clampb == '0 && !sample && !read_grant && !read_ready;
    endfunction

    event checked;

    always @(negedge clk) begin
        logic [ROWS-1:0] falls, rises, own, clamp_rises;
        int age, row;

        cycle++;
        if (!rst_n || release_edges < RELEASE_EDGES) begin
            reset_cycles_checked++;
            if (!reset_state() || outputs_unknown()) bad_reset_state++;
        end else begin
            cycles_checked++;
            if (release_cycle < 0) release_cycle = cycle;

            // Track slots and guards
            falls = calsb_before & ~calsb;
            rises = ~calsb_before & calsb;
            calsb_before = calsb;
            if (falls != '0) begin
                if ($countones(falls) > 1) bad_slot_shape++;
                slot_row = row_of(falls);
                start_cycle[slot_row] = cycle;
                if (first_start_cycle < 0) first_start_cycle = cycle;
                slot_starts++;
                calibrated.push_back(slot_row);
            end
            if (rises != '0) begin
                row = row_of(rises);
                rise_cycle[row] = cycle;
                joined[row] = 1'b1;
                if (calibrated.size() == ROWS && row == slot_order(ROWS - 1) && !pass_seen) begin
                    pass_seen = 1'b1;
                    pass_end_cycle = cycle;
                end
            end

            // Track reads
            if (read_grant != take_expected) bad_ready++;
            if (read_grant) begin
                read_age = 0;
                granted_row = read_row;
                if (!pass_seen || cycle - pass_end_cycle < SETTLE_CYCLES) bad_early_read++;
            end else if (read_age != IDLE) begin
                read_age++;
            end

            // Check the clamp of every row
            // CLAMPB is high exactly where the row has joined since reset, is out
            // of its slot and did not join in this cycle.
            clamp_rises = ~clampb_before & clampb;
            clampb_before = clampb;
            for (int r = 0; r < ROWS; r++) begin
                if (!calsb[r] && clampb[r]) bad_clamp_in_slot++;
                if (clampb[r] != (joined[r] && calsb[r] && rise_cycle[r] != cycle)) bad_clamp_hold++;
                if (clamp_rises[r] && rise_cycle[r] != cycle - 1) bad_clamp_rise++;
            end

            // Check the rules of this cycle
            if (outputs_unknown()) bad_unknown++;
            if ((cals & calsb) != '0) bad_cals_overlap++;
            if ($countones(sel) > 1 || selb != ~sel) bad_one_hot++;
            select_run = (sel != '0) ? select_run + 1 : 0;
            if (select_run > 16) bad_no_gap++;
            if (sel != '0) begin
                row = row_of(sel);
                if (!calsb[row] || calg[row] || cald[row] || cals[row] || cycle - rise_cycle[row] < GUARD_CYCLES)
                    bad_select_in_slot++;
            end

            age = (slot_row < 0) ? IDLE : slot_age(slot_row);
            own = (slot_row < 0) ? '0 : ROWS'(1) << slot_row;
            if (calsb != ~(own & {ROWS{age < JOIN}}) ||
                calg != (own & {ROWS{age >= 1 && age < 483}}) ||
                cald != (own & {ROWS{age >= 2 && age < 484}}) ||
                cals != (own & {ROWS{age >= 3 && age < 484}}))
                bad_slot_shape++;

            if (read_age <= 15) begin
                if (sel != ROWS'(1) << granted_row || sample != (read_age == 15) ||
                    (sample && sample_row != granted_row))
                    bad_read_shape++;
            end else if (sel != '0 || sample) begin
                bad_read_shape++;
            end
        end
        -> checked;
    end

    // Stimulus moves only after the reference state of the cycle is updated
    task automatic wait_cycles(input int count);
        repeat (count) @(checked);
    endtask

    task automatic wait_slot_start(output int row);
        int seen, waited;
        seen = slot_starts;
        waited = 0;
        while (slot_starts == seen && waited <= 2 * SLOT_SPACING) begin
            @(checked);
            waited++;
        end
        if (slot_starts == seen) give_up($sformatf("no slot started within %0d cycles", waited));
        row = slot_row;
    endtask

    task automatic wait_slot_cycle(input int row, input int target);
        while (slot_age(row) < target) @(checked);
    endtask

    task automatic read(input int row, output int latency);
        read_req = 1'b1;
        read_row = row[3:0];
        latency = 0;
        do begin
            @(checked);
            latency++;
        end while (!read_grant && latency <= LONGEST_WAIT);
        if (!read_grant) give_up($sformatf("read of row %0d not granted within %0d cycles", row, LONGEST_WAIT));
        read_req = 1'b0;
    endtask

    task automatic apply_reset();
        #10 rst_n = 1'b0;
        #10;
        check("reset ties every log node to VREF at once", reset_state());
        check("reset leaves no unknown output",
              !outputs_unknown());
        wait_cycles(3);
        clear_reference();
        rst_n = 1'b1;
    endtask

    // Read after reset waits for a whole pass and the settling time
    task automatic check_first_pass(input string name);
        int latency, opens;
        bit in_order;
        read(5, latency);
        in_order = calibrated.size() >= ROWS;
        for (int r = 0; r < ROWS && in_order; r++) in_order = calibrated[r] == slot_order(r);
        check({name, ": full pass in stride-7 order before the first read"}, in_order && pass_seen);
        check($sformatf("%s: first slot %0d cycles after the synchronizer releases", name, STARTUP_CYCLES),
              first_start_cycle - release_cycle == STARTUP_CYCLES);
        // At a short spacing the row can still be in its guard when reads open
        opens = pass_end_cycle + SETTLE_CYCLES;
        if (rise_cycle[5] + GUARD_CYCLES > opens) opens = rise_cycle[5] + GUARD_CYCLES;
        check($sformatf("%s: first read %0d cycles after the pass or at the guard end", name, SETTLE_CYCLES),
              pass_seen && cycle == opens);
        wait_cycles(20);
    endtask

    int row, next_row, latency, start, expected, seen_starts, worst;
    int target, reads, target_starts, last_start, period, longest, shortest, late_resumes;
    int reset_cycles [3] = '{1, 3, 200};

    initial begin
        $display("sequencer rules test, SLOT_SPACING = %0d", SLOT_SPACING);
        #1 rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;

        // First pass after power-up
        $display("first pass after power-up");
        check_first_pass("power-up");

        // Next row requested over the last 20 cycles before its slot
        $display("next-row reads at the end of each slot period");
        for (int k = 0; k < 20; k++) begin
            wait_slot_start(row);
            next_row = (row + STRIDE) % ROWS;
            wait_slot_cycle(row, SLOT_SPACING - 20 + k);
            start = slot_age(row) + 1;
            seen_starts = slot_starts;
            read(next_row, latency);
            if (start == SLOT_SPACING) begin
                // A request in the last cycle meets the slot start, which wins
                check("next-row read in the last period cycle waits to the guard end",
                      latency == FIRST_READ + 1 && slot_age(next_row) == FIRST_READ);
            end else begin
                check($sformatf("next-row read at period cycle %0d is granted at once", start - 1), latency == 1);
                expected = (start + 15 >= SLOT_SPACING) ? start + 16 : SLOT_SPACING;
                while (slot_starts == seen_starts) @(checked);
                check($sformatf("next slot waits for the read at period cycle %0d", start - 1),
                      slot_row == next_row && slot_age(row) == expected);
            end
        end

        // Own row requested over the last 20 cycles of its slot
        $display("own-row reads at the end of each slot");
        for (int k = 0; k < 20; k++) begin
            wait_slot_start(row);
            wait_slot_cycle(row, JOIN - 20 + k);
            start = slot_age(row);
            read(row, latency);
            check($sformatf("own-row read at slot cycle %0d waits to the guard end", start),
                  slot_age(row) == FIRST_READ && latency == FIRST_READ - start);
        end

        // Other row requested over the last 20 cycles of a slot
        $display("other-row reads during each slot");
        for (int k = 0; k < 20; k++) begin
            wait_slot_start(row);
            wait_slot_cycle(row, JOIN - 20 + k);
            read((row + 8) % ROWS, latency);
            check($sformatf("other-row read at slot cycle %0d runs during the slot", JOIN - 20 + k),
                  latency == 1);
        end

        // Back-to-back reads every 17 cycles, each followed by one idle cycle
        // Rows 8, 10, 12 and 14 on from the slot's row had their last slots 8 to 14
        // slots ago, so at a spacing of 726 cycles or more they are out of their guard.
        $display("back-to-back reads");
        wait_slot_start(row);
        for (int i = 0; i < 16; i++) begin
            read((row + 8 + 2 * ((i + 1) / 2 % 4)) % ROWS, latency);
            if (i > 0) check($sformatf("back-to-back read %0d follows after 17 cycles", i), latency == 17);
            else check("first read of the burst is granted at once", latency == 1);
        end

        // One row read back to back for three rounds
        $display("back-to-back reads of one row for three rounds");
        wait_slot_start(row);
        target = (row + 3) % ROWS;
        reads = 0;
        target_starts = 0;
        last_start = start_cycle[target];
        longest = 0;
        shortest = IDLE;
        late_resumes = 0;
        start = cycle;
        while (target_starts < 4 && cycle < start + 4 * ROUND) begin
            read(target, latency);
            reads++;
            if (start_cycle[target] != last_start) begin
                target_starts++;
                if (target_starts > 1) begin
                    period = start_cycle[target] - last_start;
                    if (period > longest) longest = period;
                    if (period < shortest) shortest = period;
                end
                last_start = start_cycle[target];
                if (slot_age(target) != FIRST_READ) late_resumes++;
            end
        end
        $display("%0d reads of row %0d, slot period %0d to %0d cycles", reads, target, shortest, longest);
        check("slot of a row read back to back comes round every round plus at most one read",
              target_starts == 4 && shortest >= ROUND && longest <= ROUND + 16);
        check("reads of that row resume at the guard end", late_resumes == 0);
        check("reads of that row run back to back outside its slot and guard",
              reads >= 3 * (ROUND - FIRST_READ) / 17);

        // Random reads
        $display("random reads");
        worst = 0;
        for (int i = 0; i < 300; i++) begin
            wait_cycles($urandom % 60);
            read($urandom % ROWS, latency);
            if (latency > worst) worst = latency;
        end
        $display("longest wait of a random read %0d cycles", worst);
        check("random reads wait no longer than a guard and two reads", worst <= FIRST_READ + 32);

        // No background slot while cal_en is low
        $display("cal_en low for one round");
        cal_en = 1'b0;
        seen_starts = slot_starts;
        start = cycle;
        while (cycle < start + ROWS * SLOT_SPACING) begin
            wait_cycles($urandom % 300);
            read($urandom % ROWS, latency);
        end
        check("no slot starts with cal_en low", slot_starts == seen_starts);
        cal_en = 1'b1;
        wait_slot_start(row);
        check("slots resume with cal_en high", slot_starts == seen_starts + 1);

        // Reset in the middle of a slot
        foreach (reset_cycles[i]) begin
            $display("reset at slot cycle %0d", reset_cycles[i]);
            wait_slot_start(row);
            wait_slot_cycle(row, reset_cycles[i]);
            if (reset_cycles[i] == 200) begin
                read_req = 1'b1;
                read_row = 4'((row + 8) % ROWS);
            end
            if (reset_cycles[i] == 3) cal_en = 1'b0;
            apply_reset();
            read_req = 1'b0;
            check_first_pass($sformatf("reset at slot cycle %0d", reset_cycles[i]));
            if (reset_cycles[i] == 3) begin
                seen_starts = slot_starts;
                wait_cycles(ROWS * SLOT_SPACING);
                check("first pass only while cal_en is low", slot_starts == seen_starts);
                cal_en = 1'b1;
            end
        end

        // Per-cycle rules over the whole run
        wait_cycles(100);
        $display("%0d cycles checked, %0d in reset", cycles_checked, reset_cycles_checked);
        check("reset state held until the synchronizer releases", bad_reset_state == 0);
        check("no unknown output after reset", bad_unknown == 0);
        check("reads taken exactly where read_req meets read_ready", bad_ready == 0);
        check("cals and calsb never high together", bad_cals_overlap == 0);
        check("no select of a row in its slot or guard", bad_select_in_slot == 0);
        check("at most one row selected", bad_one_hot == 0);
        check("every read is followed by a cycle with no row selected", bad_no_gap == 0);
        check("select and sample strobe at read cycle 15 for the right row", bad_read_shape == 0);
        check("slot phases on the right cycles", bad_slot_shape == 0);
        check("no read before the first pass", bad_early_read == 0);
        check("clampb low wherever calsb is low", bad_clamp_in_slot == 0);
        check("clampb high in hold once the row has joined, low before", bad_clamp_hold == 0);
        check("clampb rises exactly one cycle after calsb", bad_clamp_rise == 0);
        if (bad_select_in_slot + bad_read_shape + bad_slot_shape + bad_unknown + bad_cals_overlap +
            bad_one_hot + bad_no_gap + bad_early_read + bad_reset_state + bad_ready + bad_clamp_in_slot +
            bad_clamp_hold + bad_clamp_rise != 0)
            $display({"violations: unknown %0d, overlap %0d, select %0d, one-hot %0d, read %0d, slot %0d, ",
                      "early %0d, reset %0d, ready %0d, clamp in slot %0d, clamp hold %0d, clamp rise %0d"},
                     bad_unknown, bad_cals_overlap, bad_select_in_slot, bad_one_hot, bad_read_shape,
                     bad_slot_shape, bad_early_read, bad_reset_state, bad_ready, bad_clamp_in_slot,
                     bad_clamp_hold, bad_clamp_rise);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer rules test failed");
        $finish;
    end

endmodule
