// Sequencer bench around the column model

`timescale 1ns / 1ps

module logic_tb;

    parameter int SLOT_SPACING = 1024;

    localparam int ROWS = 16;
    localparam int JOIN = 685;
    localparam int GUARD_CYCLES = 5120;
    localparam int SETTLE_CYCLES = 20000;
    localparam int STARTUP_CYCLES = 4000;
    localparam int READ_CYCLES = 16;
    localparam int READ_PERIOD = READ_CYCLES + 1;
    localparam int RELEASE_EDGES = 3;
    localparam int ROUND = ROWS * SLOT_SPACING;
    localparam int LONGEST_WAIT = STARTUP_CYCLES + ROUND + SETTLE_CYCLES + JOIN + GUARD_CYCLES;
    localparam int IDLE = 1 << 30;
    localparam int PRINTED_FAILURES = 30;
    localparam real CYCLE_US = 0.1;

    // Half the spacing of the light levels is 0.133 decade, so the
    // specification's 0.13 decade still names the right level.
    localparam real TOLERANCE_DEC = 0.13;

    // Light level of each row, from 0 (10 pA) to 15 (100 nA)
    int row_level [ROWS] = '{9, 2, 12, 5, 14, 15, 4, 6, 7, 1, 11, 3, 13, 8, 10, 0};

    // Windows measured, as first row and length
    localparam int WINDOWS = 7;
    int window_first [WINDOWS] = '{5, 9, 14, 2, 11, 13, 0};
    int window_rows [WINDOWS] = '{1, 2, 3, 4, 5, 6, 16};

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
    real             column_out;

    sequencer #(.SLOT_SPACING(SLOT_SPACING), .STARTUP_CYCLES(STARTUP_CYCLES)) dut (.*);

    column_model #(.ROWS(ROWS)) model (
        .sel(sel), .selb(selb), .calg(calg), .cald(cald), .cals(cals), .calsb(calsb), .out(column_out));

    always #50 clk = !clk;

    // Failures
    int failures = 0;
    int cycle = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES) $display("logic_tb: FAIL %s (cycle %0d)", what, cycle);
        if (failures == PRINTED_FAILURES) $display("logic_tb: further failures are counted, not printed");
    endtask

    task automatic give_up(input string reason);
        $display("logic_tb: stopped, %s (cycle %0d)", reason, cycle);
        $finish;
    endtask

    // Light of each row
    real light [ROWS];

    function automatic real level_light(input int level);
        return 10e-12 * 10.0 ** (4.0 * level / 15.0);
    endfunction

    // Reset synchronizer, released at the third edge after rst_n rises
    int release_edges = 0;
    bit take_expected = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_edges = 0;
        else if (release_edges < RELEASE_EDGES) release_edges++;
    end

    // A read is taken at the edge where read_req and read_ready are both high
    always @(posedge clk) take_expected = read_req && read_ready;

    // Slots and guards seen on the row lines
    int start_cycle [ROWS];
    int rise_cycle [ROWS];
    int row_slots [ROWS];
    int slot_starts = 0;
    int slot_row = -1;
    int slots_seen = 0;
    int pass_end_cycle = IDLE;
    logic [ROWS-1:0] calsb_before = '1;
    logic [ROWS-1:0] joined = '0;
    int release_cycle = IDLE;

    initial begin
        for (int r = 0; r < ROWS; r++) begin
            start_cycle[r] = -IDLE;
            rise_cycle[r] = -IDLE;
            row_slots[r] = 0;
        end
    end

    function automatic bit busy(input int row);
        return !calsb[row] || calg[row] || cald[row] || cals[row] || cycle - rise_cycle[row] < GUARD_CYCLES;
    endfunction

    function automatic int row_of(input logic [ROWS-1:0] lines);
        for (int r = 0; r < ROWS; r++) if (lines[r]) return r;
        return -1;
    endfunction

    function automatic bit reads_open();
        return pass_end_cycle != IDLE && cycle >= pass_end_cycle + SETTLE_CYCLES;
    endfunction

    // Reads seen on the row lines
    int read_age = IDLE;
    int reading_row = -1;
    logic [ROWS-1:0] sel_before = '0;
    bit sample_before = 1'b0;
    int reads_decoded = 0;
    int rows_decoded [ROWS];
    real worst_error_dec = 0.0;

    // Reference of the windowed scan
    bit scan_started = 1'b0;
    int scan_pointer = 0;
    int scan_reads = 0;

    // Statistics of a measured round
    // Gaps are followed from the window's start and reads are counted over the
    // round, so the gap across each row's slot and guard is seen whole.
    bit tracking = 1'b0;
    bit measuring = 1'b0;
    int last_read [ROWS];
    int last_window_read = -IDLE;
    int round_reads [ROWS];
    int round_free [ROWS];
    int round_slots [ROWS];
    int longest_row_gap = 0;
    int longest_window_gap = 0;

    task automatic clear_round();
        for (int r = 0; r < ROWS; r++) begin
            round_reads[r] = 0;
            round_free[r] = 0;
            round_slots[r] = 0;
        end
        longest_row_gap = 0;
        longest_window_gap = 0;
    endtask

    initial for (int r = 0; r < ROWS; r++) begin
        last_read[r] = -IDLE;
        rows_decoded[r] = 0;
    end

    // Expected row of the next scan read, or -1 where every window row is busy
    function automatic int scan_expected();
        int offset, span, row;
        span = (int'(win_last) - int'(win_first) + ROWS) % ROWS;
        offset = scan_started ? (scan_pointer - int'(win_first) + ROWS) % ROWS : 0;
        if (offset > span) offset = 0;
        for (int i = 0; i <= span; i++) begin
            row = (int'(win_first) + (offset + i) % (span + 1)) % ROWS;
            if (!busy(row)) return row;
        end
        return -1;
    endfunction

    // Decode a sample with the model's inverse and compare it with the row's light
    task automatic decode(input int row);
        real seen, error;
        seen = model.light_of(column_out);
        error = $log10(seen / light[row]);
        if (error < 0) error = -error;
        reads_decoded++;
        rows_decoded[row]++;
        if (error > worst_error_dec || error != error) worst_error_dec = error;
        if (!(error <= TOLERANCE_DEC))
            fail($sformatf("read of row %0d decodes %.3g A against %.3g A (%.3f decade)", row, seen, light[row], error));
    endtask

    event checked;

    // Check the row lines once a cycle, half a cycle after the edge
    always @(negedge clk) begin
        logic [ROWS-1:0] falls, rises;
        bit in_reset, begins, gap_cycle, window_mode;
        int row, expected;

        cycle++;
        in_reset = !rst_n || release_edges < RELEASE_EDGES;
        window_mode = win_en;

        // The reset state ties every log node to VREF through SR and SP,
        // before any row's first slot, which is the one time both are on.
        if (in_reset) begin
            if (sel != '0 || selb != '1 || calg != '0 || cald != '0 || cals != '1 || calsb != '1 ||
                clampb != '0 || sample || read_grant || read_ready)
                fail("row lines leave the reset state during reset");
            calsb_before = '1;
            sel_before = '0;
            sample_before = 1'b0;
            read_age = IDLE;
            scan_started = 1'b0;
        end else begin
            if ((^{read_ready, read_grant, sel, selb, calg, cald, cals, calsb, clampb, sample, sample_row}) === 1'bx)
                fail("unknown output after reset");
            if (release_cycle == IDLE) release_cycle = cycle;
            if ((cals & calsb) != '0) fail($sformatf("SR and SP on together on row %0d", row_of(cals & calsb)));

            // Track slots and guards
            falls = calsb_before & ~calsb;
            rises = ~calsb_before & calsb;
            calsb_before = calsb;
            if ($countones(falls) > 1) fail("two slots start together");
            if (falls != '0) begin
                slot_row = row_of(falls);
                if (slots_seen == 0 && cycle - release_cycle != STARTUP_CYCLES)
                    fail($sformatf("first slot %0d cycles after reset release, not %0d", cycle - release_cycle, STARTUP_CYCLES));
                start_cycle[slot_row] = cycle;
                row_slots[slot_row]++;
                slot_starts++;
                slots_seen++;
                if (measuring) round_slots[slot_row]++;
            end
            if (rises != '0) begin
                row = row_of(rises);
                rise_cycle[row] = cycle;
                joined[row] = 1'b1;
                if (slots_seen == ROWS && pass_end_cycle == IDLE) pass_end_cycle = cycle;
            end

            // Check the start-up wait and the clamps
            // Until the first slot every line holds its released state. CLAMPB is
            // high exactly where the row has joined, is out of its slot and did
            // not join in this cycle, so it rises one cycle after CALSB.
            if (slots_seen == 0 && (calg != '0 || cald != '0 || cals != '0 || calsb != '1 || clampb != '0))
                fail("slot line moves during the start-up wait");
            for (int r = 0; r < ROWS; r++)
                if (clampb[r] !== (joined[r] && calsb[r] && rise_cycle[r] != cycle))
                    fail($sformatf("CLAMPB of row %0d is %b with CALSB %b after %0d slots", r, clampb[r], calsb[r], row_slots[r]));

            // Track reads
            if ($countones(sel) > 1 || selb != ~sel) fail("more than one row selected, or SELB not the inverse of SEL");
            begins = sel != '0 && (sel_before == '0 || sample_before);
            gap_cycle = sel == '0 && sel_before != '0;
            if (begins && sel_before != '0) fail("read starts with no idle cycle after the last");
            if (sel == '0) begin
                if (sel_before != '0 && !sample_before) fail($sformatf("read of row %0d ends before its sample", reading_row));
                read_age = IDLE;
            end else if (begins) begin
                read_age = 0;
                reading_row = row_of(sel);
            end else begin
                if (sel != sel_before) fail("select moves to another row within a read");
                read_age++;
            end
            sel_before = sel;
            sample_before = sample;

            if (sel != '0) begin
                row = row_of(sel);
                if (busy(row)) fail($sformatf("row %0d selected in its slot or guard", row));
            end
            if (sample != (read_age == READ_CYCLES - 1)) fail("sample strobe not at read cycle 15");
            if (sample) begin
                if (sample_row != reading_row) fail($sformatf("sample names row %0d for a read of row %0d", sample_row, reading_row));
                decode(reading_row);
            end

            // Check the handshake and the scan
            if (read_grant != take_expected) fail("read_grant not where read_req met read_ready");
            if (window_mode) begin
                if (read_grant || read_ready) fail("read_req answered during the scan");
                if (begins) begin
                    expected = scan_expected();
                    if (reading_row != expected)
                        fail($sformatf("scan reads row %0d where row %0d is next", reading_row, expected));
                    scan_started = 1'b1;
                    scan_pointer = (reading_row == int'(win_last)) ? int'(win_first) : (reading_row + 1) % ROWS;
                    scan_reads++;
                end else if (reads_open() && read_age == IDLE && !gap_cycle && scan_expected() >= 0) begin
                    fail("scan leaves a free window row unread");
                end
            end else begin
                scan_started = 1'b0;
                if (begins && !read_grant) fail("read starts without a grant");
            end

            // Collect the round's statistics
            if (measuring) begin
                for (int r = 0; r < ROWS; r++) if (!busy(r)) round_free[r]++;
                if (begins) round_reads[reading_row]++;
            end
            if (tracking && begins) begin
                row = reading_row;
                if (cycle - last_read[row] > longest_row_gap) longest_row_gap = cycle - last_read[row];
                if (cycle - last_window_read > longest_window_gap) longest_window_gap = cycle - last_window_read;
                last_read[row] = cycle;
                last_window_read = cycle;
            end
        end
        -> checked;
    end

    // Stimulus moves only after the checks of the cycle
    task automatic wait_cycles(input int count);
        repeat (count) @(checked);
    endtask

    task automatic wait_slot_starts(input int count);
        int target, waited;
        target = slot_starts + count;
        waited = 0;
        while (slot_starts < target && waited <= (count + 1) * SLOT_SPACING) begin
            @(checked);
            waited++;
        end
        if (slot_starts < target) give_up($sformatf("no slot started within %0d cycles", waited));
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

    task automatic stop_window();
        win_en = 1'b0;
        wait_cycles(READ_CYCLES + 1);
    endtask

    // Measure one full round of a window: from a slot start to the 16th after it
    task automatic measure_round(input int first, input int count, output int round_cycles,
                                 output int fewest_reads, output int total_reads, output int least_free);
        int begin_cycle, row;
        win_first = first[3:0];
        win_last = 4'(first + count - 1);
        win_en = 1'b1;
        clear_round();
        for (int r = 0; r < ROWS; r++) last_read[r] = cycle;
        last_window_read = cycle;
        tracking = 1'b1;

        // Run past any slot and guard that was open at the start
        wait_cycles(JOIN + GUARD_CYCLES + 2 * ROWS * READ_CYCLES);
        wait_slot_starts(1);

        measuring = 1'b1;
        begin_cycle = cycle;
        wait_slot_starts(ROWS);
        measuring = 1'b0;
        tracking = 1'b0;
        round_cycles = cycle - begin_cycle;

        // Close the gaps still open at the round's end
        fewest_reads = IDLE;
        total_reads = 0;
        least_free = IDLE;
        for (int i = 0; i < count; i++) begin
            row = (first + i) % ROWS;
            if (cycle - last_read[row] > longest_row_gap) longest_row_gap = cycle - last_read[row];
            if (round_reads[row] < fewest_reads) fewest_reads = round_reads[row];
            if (round_free[row] < least_free) least_free = round_free[row];
            total_reads += round_reads[row];
            if (round_slots[row] != 1)
                fail($sformatf("row %0d has %0d slots in a round of a %0d-row window", row, round_slots[row], count));
        end
        if (cycle - last_window_read > longest_window_gap) longest_window_gap = cycle - last_window_read;
        stop_window();
    endtask

    task automatic measure_window(input int first, input int count);
        int round_cycles, fewest, total, least_free;
        real rate_khz, window_khz;
        $display("logic_tb: %0d-row window, rows %0d to %0d, one round with cal_en high",
                 count, first, (first + count - 1) % ROWS);
        measure_round(first, count, round_cycles, fewest, total, least_free);
        rate_khz = 1e3 * fewest / (round_cycles * CYCLE_US);
        window_khz = 1e3 * total / (round_cycles * CYCLE_US);
        $display("logic_tb: %0d reads in %0d cycles, fewest of one row %0d", total, round_cycles, fewest);
        $display("figure scan_rate_w%0d_khz = %.2f", count, rate_khz);
        $display("figure window_rate_w%0d_khz = %.2f", count, window_khz);
        $display("figure longest_gap_w%0d_us = %.1f", count, longest_row_gap * CYCLE_US);
        $display("figure window_pause_w%0d_us = %.1f", count, longest_window_gap * CYCLE_US);
    endtask

    int latency, row, seen_slots, seen_reads, start;
    int seed = 11;
    bit schedule;

    initial begin
        schedule = $test$plusargs("schedule");
        for (int r = 0; r < ROWS; r++) begin
            light[r] = level_light(row_level[r]);
            model.set_light(r, light[r]);
        end

        $display("logic_tb: SLOT_SPACING %0d, power-up reset", SLOT_SPACING);
        #1 rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;

        // First pass, then one read of every row
        $display("logic_tb: first pass and settling");
        read(15, latency);
        $display("logic_tb: first read granted after %0d cycles", latency);
        start = pass_end_cycle + SETTLE_CYCLES;
        if (rise_cycle[15] + GUARD_CYCLES > start) start = rise_cycle[15] + GUARD_CYCLES;
        if (cycle != start) fail("first read not at the settle end or the row's guard end");

        if (schedule) begin
            int round_cycles, fewest, total, least_free;
            $display("logic_tb: full window for one round");
            measure_round(0, ROWS, round_cycles, fewest, total, least_free);
            $display("figure round_ms = %.4f", round_cycles * CYCLE_US / 1e3);
            $display("figure row_share_pct = %.2f", 100.0 * least_free / round_cycles);
            $display("figure frame_rate_khz = %.2f", 1e3 * fewest / (round_cycles * CYCLE_US));
            $display("figure longest_gap_us = %.1f", longest_row_gap * CYCLE_US);

            // Neighbouring rows are both busy where 7 slots are shorter than a slot and guard
            $display("logic_tb: two-row window for one round");
            measure_round(9, 2, round_cycles, fewest, total, least_free);
            $display("figure pair_pause_us = %.1f", longest_window_gap * CYCLE_US);
        end else begin
            $display("logic_tb: one read of each row");
            for (int i = 0; i < ROWS; i++) read((5 * i + 3) % ROWS, latency);

            $display("logic_tb: random reads");
            for (int i = 0; i < 40; i++) begin
                wait_cycles($unsigned($random(seed)) % 40);
                read($unsigned($random(seed)) % ROWS, latency);
            end

            // Continuous scan of each window over a full round
            for (int w = 0; w < WINDOWS; w++) measure_window(window_first[w], window_rows[w]);

            // A request waits while the scan runs
            $display("logic_tb: read request during a scan");
            win_first = 4'd3;
            win_last = 4'd6;
            win_en = 1'b1;
            wait_slot_starts(1);
            row = 0;
            while (busy(row)) row++;
            read_req = 1'b1;
            read_row = row[3:0];
            wait_cycles(200);
            win_en = 1'b0;
            latency = 0;
            do begin
                @(checked);
                latency++;
            end while (!read_grant && latency <= READ_CYCLES + 1);
            if (!read_grant) fail("read request not taken after the scan");
            read_req = 1'b0;
            wait_cycles(READ_CYCLES);

            // Window moved during a scan, with wrap-around
            $display("logic_tb: window moved during a scan");
            win_first = 4'd0;
            win_last = 4'd3;
            win_en = 1'b1;
            wait_cycles(150);
            win_first = 4'd2;
            win_last = 4'd9;
            wait_cycles(150);
            win_first = 4'd12;
            win_last = 4'd1;
            wait_cycles(150);
            win_first = 4'd7;
            win_last = 4'd7;
            wait_cycles(150);
            stop_window();

            // One-row window with cal_en low: no slot, reads back to back
            $display("logic_tb: one-row window with cal_en low");
            cal_en = 1'b0;
            seen_slots = slot_starts;
            seen_reads = scan_reads;
            row = 15;
            while (busy(row)) row--;
            win_first = row[3:0];
            win_last = row[3:0];
            win_en = 1'b1;
            start = cycle;
            wait_cycles(4 * SLOT_SPACING);
            if (slot_starts != seen_slots) fail("slot started with cal_en low");
            if (scan_reads - seen_reads < (cycle - start) / READ_PERIOD - 1)
                fail($sformatf("%0d reads of one row in %0d cycles", scan_reads - seen_reads, cycle - start));
            stop_window();
            cal_en = 1'b1;
            wait_slot_starts(1);
        end

        for (int r = 0; r < ROWS; r++) if (rows_decoded[r] == 0) fail($sformatf("row %0d never read", r));
        $display("logic_tb: %0d cycles, %0d reads decoded, worst %.6f decade", cycle, reads_decoded, worst_error_dec);
        $display("figure worst_decode_error_dec = %.6f", worst_error_dec);
        $display("figure failures = %0d", failures);
        $display("logic_tb: done");
        $finish;
    end

endmodule
