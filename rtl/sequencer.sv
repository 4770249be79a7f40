// Ditcal row sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS = 16,
    parameter int SLOT_SPACING = 1024,
    // A dark log node recovers from its slot with a time constant of about
    // 450 us, so the guard is 5120 cycles to leave under 2 mV at 10 pA.
    parameter int GUARD_CYCLES = 5120,
    parameter int SETTLE_CYCLES = 20000,
    // The 1 nA reference charges the IREF line slowly, and a slot that finds it
    // low stores a low gate. With 200 fF on IREF and VREF, the most that the
    // datasheet allows, a slot stores its gate within 0.05 mV from 350 us after
    // power-up at every corner (startup bench). The wait puts the first slot at
    // 415 us, which leaves room for a reference source 15% weak.
    parameter int STARTUP_CYCLES = 4000
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    cal_en,
    input  logic                    read_req,
    input  logic [$clog2(ROWS)-1:0] read_row,
    input  logic                    win_en,
    input  logic [$clog2(ROWS)-1:0] win_first,
    input  logic [$clog2(ROWS)-1:0] win_last,
    output logic                    read_ready,
    output logic                    read_grant,
    output logic [ROWS-1:0]         sel,
    output logic [ROWS-1:0]         selb,
    output logic [ROWS-1:0]         calg,
    output logic [ROWS-1:0]         cald,
    output logic [ROWS-1:0]         cals,
    output logic [ROWS-1:0]         calsb,
    output logic [ROWS-1:0]         clampb,
    output logic                    sample,
    output logic [$clog2(ROWS)-1:0] sample_row
);

    // Slot phase edges, in cycles from the slot start
    localparam int CALG_ON = 1;
    localparam int CALD_ON = 2;
    localparam int CALS_ON = 3;
    localparam int CALG_OFF = 483;
    localparam int CALS_OFF = 484;

    // PD rejoins ML 200 cycles after SR opens, so ML has pulled MS up towards
    // a dark log node's level and the join shares little charge with it.
    localparam int JOIN = 685;

    localparam int READ_LAST = 15;

    // Slots go in stride-7 order, so neighbouring rows calibrate 7 or 9 slots
    // apart. From a spacing of 830 cycles on, a window of two or more rows then
    // always has a row out of its slot and guard.
    localparam int STRIDE = 7;

    localparam int ROW_BITS = $clog2(ROWS);
    localparam int SLOT_COUNT = (SLOT_SPACING > JOIN) ? SLOT_SPACING : JOIN + 1;
    localparam int SLOT_BITS = $clog2(SLOT_COUNT);
    localparam int GUARD_BITS = $clog2(GUARD_CYCLES + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 2);
    localparam int STARTUP_BITS = $clog2(STARTUP_CYCLES + 2);

    // Reject parameters that break the slot
    // A spacing at or under the join would raise CALSB while CALS is still high
    // or never start the guard. Icarus takes one string argument only.
    if (SLOT_SPACING <= JOIN) begin : spacing_check
        $error("SLOT_SPACING must be larger than the join cycle, 685");
    end

    if (ROWS != 1 << ROW_BITS) begin : rows_check
        $error("ROWS must be a power of two for the stride-7 slot order");
    end

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // State
    logic [ROW_BITS-1:0]    cal_row;
    logic [SLOT_BITS-1:0]   slot_cycle;
    logic                   slot_run;
    logic                   pass_done;
    logic [SETTLE_BITS-1:0] settle_count;
    logic                   read_active;
    logic [ROW_BITS-1:0]    active_row;
    logic [3:0]             read_cycle;
    logic                   scan_run;
    logic [ROW_BITS-1:0]    scan_next;
    logic [STARTUP_BITS-1:0] startup_count;
    logic [ROWS-1:0]        calibrated;

    // Next state
    logic [ROW_BITS-1:0]    next_row;
    logic                   slot_due;
    logic                   next_run;
    logic                   slot_start;
    logic                   read_continues;
    logic [ROW_BITS-1:0]    cal_row_d;
    logic [SLOT_BITS-1:0]   slot_cycle_d;
    logic                   slot_run_d;
    logic                   pass_done_d;
    logic [ROWS-1:0]        own_slot_d;
    logic                   in_slot_d;
    logic                   guard_start_d;
    logic [ROWS-1:0]        guard_d;
    logic [ROWS-1:0]        busy_d;
    logic                   reads_open;
    logic                   read_free;
    logic                   grant;
    logic [ROW_BITS-1:0]    scan_span;
    logic [ROW_BITS-1:0]    scan_offset;
    logic [ROW_BITS:0]      scan_position;
    logic [ROW_BITS-1:0]    scan_candidate;
    logic                   scan_found;
    logic [ROW_BITS-1:0]    scan_row;
    logic                   scan_grant;
    logic                   scan_run_d;
    logic [ROW_BITS-1:0]    scan_next_d;
    logic                   read_active_d;
    logic [ROW_BITS-1:0]    active_row_d;
    logic [3:0]             read_cycle_d;
    logic [ROWS-1:0]        sel_d, calg_d, cald_d, cals_d, calsb_d, clampb_d;
    logic [ROWS-1:0]        calibrated_d;
    logic                   clamp_release_d;

    always_comb begin
        // Start the next slot unless a read of its row is still running
        next_row = cal_row + ROW_BITS'(STRIDE);
        slot_due = slot_cycle == SLOT_BITS'(SLOT_SPACING - 1);
        next_run = !pass_done || cal_en;
        read_continues = read_active && read_cycle != 4'(READ_LAST);
        slot_start = slot_due && startup_count == '0 && !(next_run && read_continues && active_row == next_row);

        // Advance the slot timer
        cal_row_d = cal_row;
        slot_run_d = slot_run;
        slot_cycle_d = slot_cycle + 1'b1;
        if (slot_due) begin
            slot_cycle_d = slot_start ? '0 : slot_cycle;
            if (slot_start) begin
                cal_row_d = next_row;
                slot_run_d = next_run;
            end
        end

        // Locate the slot phase
        own_slot_d = slot_run_d ? ROWS'(1) << cal_row_d : '0;
        in_slot_d = slot_cycle_d < SLOT_BITS'(JOIN);
        guard_start_d = slot_cycle_d == SLOT_BITS'(JOIN);

        // Close the first pass when the last row leaves its slot
        // Reset leaves cal_row at the last row, so the pass starts at row 6
        // and ends at row 15.
        pass_done_d = pass_done || (slot_run_d && cal_row_d == ROW_BITS'(ROWS - 1) && guard_start_d);

        // Decode the calibration lines
        calsb_d = ~(own_slot_d & {ROWS{in_slot_d}});
        calg_d = own_slot_d & {ROWS{slot_cycle_d >= SLOT_BITS'(CALG_ON) && slot_cycle_d < SLOT_BITS'(CALG_OFF)}};
        cald_d = own_slot_d & {ROWS{slot_cycle_d >= SLOT_BITS'(CALD_ON) && slot_cycle_d < SLOT_BITS'(CALS_OFF)}};
        cals_d = own_slot_d & {ROWS{slot_cycle_d >= SLOT_BITS'(CALS_ON) && slot_cycle_d < SLOT_BITS'(CALS_OFF)}};

        // Hold the clamp from reset to the first join, and in each slot to one cycle past its join
        clamp_release_d = slot_cycle_d > SLOT_BITS'(JOIN);
        calibrated_d = calibrated | (own_slot_d & {ROWS{guard_start_d}});
        clampb_d = calibrated & ~(own_slot_d & {ROWS{!clamp_release_d}});
    end

    // Start-up wait before the first slot
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                 startup_count <= STARTUP_BITS'(STARTUP_CYCLES);
        else if (startup_count != '0) startup_count <= startup_count - 1'b1;
    end

    // Guard counter of each row
    for (genvar r = 0; r < ROWS; r++) begin : row_guard
        logic [GUARD_BITS-1:0] count;

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n)                            count <= '0;
            else if (own_slot_d[r] && guard_start_d) count <= GUARD_BITS'(GUARD_CYCLES);
            else if (count != '0)                    count <= count - 1'b1;
        end

        assign guard_d[r] = (own_slot_d[r] && guard_start_d) || count > GUARD_BITS'(1);
    end

    // Hold reads for SETTLE_CYCLES after the first pass, because a dark log
    // node released from VREF reaches its level with a time constant of about
    // 435 us at 10 pA.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                       settle_count <= '0;
        else if (pass_done_d && !pass_done) settle_count <= SETTLE_BITS'(SETTLE_CYCLES);
        else if (settle_count != '0)        settle_count <= settle_count - 1'b1;
    end

    assign reads_open = pass_done && settle_count <= SETTLE_BITS'(1);

    // Take a read once the previous one has ended
    // Every read is followed by one cycle with no row selected. The column
    // source then lifts COL, so the next follower meets it from above. A row
    // selected straight after an overloaded one otherwise met COL 350 mV low,
    // and its log node kept 1.6 mV of the kick at the sample.
    always_comb begin
        busy_d = guard_d | (own_slot_d & {ROWS{in_slot_d}});
        read_free = reads_open && !read_active;
        read_ready = read_free && !win_en && !busy_d[read_row];
        grant = read_req && read_ready;

        // Find the first free window row from the scan pointer on
        // The window runs from win_first up to win_last and wraps past row 15. A
        // scan starts at win_first, and a pointer left outside a moved window
        // starts it again there.
        scan_span = win_last - win_first;
        scan_offset = scan_next - win_first;
        if (!scan_run || scan_offset > scan_span) scan_offset = '0;
        scan_found = 1'b0;
        scan_row = win_first;
        for (int i = 0; i < ROWS; i++) begin
            scan_position = scan_offset + (ROW_BITS + 1)'(i);
            if (scan_position > scan_span) scan_position = scan_position - scan_span - 1'b1;
            scan_candidate = win_first + ROW_BITS'(scan_position);
            if (i <= int'(scan_span) && !scan_found && !busy_d[scan_candidate]) begin
                scan_found = 1'b1;
                scan_row = scan_candidate;
            end
        end
        scan_grant = win_en && read_free && scan_found;

        // Move the scan pointer past the row taken
        scan_run_d = win_en && (scan_run || scan_grant);
        scan_next_d = scan_grant ? ((scan_row == win_last) ? win_first : scan_row + 1'b1) : scan_next;

        read_active_d = read_continues || grant || scan_grant;
        active_row_d = grant ? read_row : (scan_grant ? scan_row : active_row);
        read_cycle_d = (grant || scan_grant) ? '0 : (read_continues ? read_cycle + 1'b1 : read_cycle);
        sel_d = read_active_d ? ROWS'(1) << active_row_d : '0;
    end

    // Registered state and row lines
    // Reset raises CALS and CALSB on every row, so SR and SP tie each log node
    // to VREF. Left floating, a dark node is pumped to about 1.1 V by the
    // follower's well as the supply ramps, and only its photocurrent brings it back.
    // CLAMPB stays low, and keeps each row's clamp on, until the row's first join.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_row <= ROW_BITS'(ROWS - 1);
            slot_cycle <= SLOT_BITS'(SLOT_SPACING - 1);
            slot_run <= 1'b0;
            pass_done <= 1'b0;
            read_active <= 1'b0;
            active_row <= '0;
            read_cycle <= '0;
            scan_run <= 1'b0;
            scan_next <= '0;
            calibrated <= '0;
            read_grant <= 1'b0;
            sel <= '0;
            selb <= '1;
            calg <= '0;
            cald <= '0;
            cals <= '1;
            calsb <= '1;
            clampb <= '0;
            sample <= 1'b0;
            sample_row <= '0;
        end else begin
            cal_row <= cal_row_d;
            slot_cycle <= slot_cycle_d;
            slot_run <= slot_run_d;
            pass_done <= pass_done_d;
            read_active <= read_active_d;
            active_row <= active_row_d;
            read_cycle <= read_cycle_d;
            scan_run <= scan_run_d;
            scan_next <= scan_next_d;
            calibrated <= calibrated_d;
            read_grant <= grant;
            sel <= sel_d;
            selb <= ~sel_d;
            calg <= calg_d;
            cald <= cald_d;
            cals <= cals_d;
            calsb <= calsb_d;
            clampb <= clampb_d;
            sample <= read_active_d && read_cycle_d == 4'(READ_LAST);
            if (read_active_d && read_cycle_d == 4'(READ_LAST)) sample_row <= active_row_d;
        end
    end

endmodule
