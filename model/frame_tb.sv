// Frame of column models behind one sequencer

`timescale 1ns / 1ps

module frame_tb;

    parameter int COLUMNS = 64;
    parameter int SLOT_SPACING = 1024;

    localparam int ROWS = 16;
    localparam int SETTLE_CYCLES = 20000;
    localparam int JOIN = 685;
    localparam int GUARD_CYCLES = 5120;
    localparam int STARTUP_CYCLES = 4000;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            cal_en = 1'b1;
    logic            read_req = 1'b0;
    logic [3:0]      read_row = '0;
    logic            win_en = 1'b1;
    logic [3:0]      win_first = 4'd0;
    logic [3:0]      win_last = 4'd15;
    logic            read_ready;
    logic            read_grant;
    logic [ROWS-1:0] sel, selb, calg, cald, cals, calsb, clampb;
    logic            sample;
    logic [3:0]      sample_row;
    real             out [COLUMNS];

    sequencer #(.SLOT_SPACING(SLOT_SPACING), .STARTUP_CYCLES(STARTUP_CYCLES)) dut (.*);

    always #50 clk = !clk;

    string parameter_path, offset_path, read_path;
    real   light;
    int    read_file;

    initial begin
        if (!$value$plusargs("parameters+%s", parameter_path)) $fatal(1, "frame_tb: no +parameters+FILE");
        if (!$value$plusargs("offsets+%s", offset_path)) $fatal(1, "frame_tb: no +offsets+FILE");
        if (!$value$plusargs("reads+%s", read_path)) $fatal(1, "frame_tb: no +reads+FILE");
        if (!$value$plusargs("light+%f", light)) $fatal(1, "frame_tb: no +light+AMPS");
        $display("frame_tb: %0d columns at %g A, slot spacing %0d", COLUMNS, light, SLOT_SPACING);
        read_file = $fopen(read_path, "w");
        if (read_file == 0) $fatal(1, "frame_tb: cannot write %s", read_path);
        $fdisplay(read_file, "time_us row column out_v");
        #1000 rst_n = 1'b1;
    end

    // Set up each column from the parameter and offset files
    // Row -1 of the offset file is the column's own offset, from its buffer and source.
    for (genvar c = 0; c < COLUMNS; c++) begin : columns
        column_model #(.ROWS(ROWS)) model (
            .sel(sel), .selb(selb), .calg(calg), .cald(cald), .cals(cals), .calsb(calsb), .out(out[c]));

        initial begin
            int  file, found, column, row, count;
            real value;
            #1;
            model.load_parameters(parameter_path);
            for (int r = 0; r < ROWS; r++) model.set_light(r, light);
            file = $fopen(offset_path, "r");
            if (file == 0) $fatal(1, "frame_tb: cannot open %s", offset_path);
            count = 0;
            while (!$feof(file)) begin
                found = $fscanf(file, "%d %d %f\n", column, row, value);
                if (found != 3) begin
                    if ($feof(file) && found <= 0) break;
                    $fatal(1, "frame_tb: %s: unreadable line", offset_path);
                end
                if (column == c) begin
                    if (row < -1 || row >= ROWS) $fatal(1, "frame_tb: %s: no row %0d", offset_path, row);
                    if (row < 0) model.column_offset = value;
                    else model.set_pixel_offset(row, value, value, value);
                    count++;
                end
            end
            $fclose(file);
            if (count != ROWS + 1) $fatal(1, "frame_tb: %s gives %0d offsets for column %0d", offset_path, count, c);
        end
    end

    // Record every column at each sample strobe
    always @(posedge clk) begin
        if (sample) begin
            for (int c = 0; c < COLUMNS; c++)
                $fdisplay(read_file, "%.1f %0d %0d %.9f", $realtime / 1000.0, sample_row, c, out[c]);
        end
    end

    // Run the start-up wait, the first pass, the wait before reads, and two rounds of reads
    initial begin
        #((STARTUP_CYCLES + ROWS * SLOT_SPACING + JOIN + GUARD_CYCLES + SETTLE_CYCLES + 2 * ROWS * SLOT_SPACING) * 100.0 + 1000.0);
        $fclose(read_file);
        $display("frame_tb: done");
        $finish;
    end

endmodule
