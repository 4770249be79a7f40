// Sequencer reset with unknown inputs

`timescale 1ns / 1ps

module reset_tb;

    localparam int ROWS = 16;
    localparam int OUTPUT_BITS = 7 * ROWS + 7;
    localparam int RESET_CYCLES = 20;
    localparam int UNKNOWN_INPUT_CYCLES = 16;
    localparam int CHECKED_CYCLES = 200;
    localparam int READS_OPEN_CYCLES = 44000;

    logic            clk = 1'b0;
    logic            run_clock = 1'b0;
    logic            rst_n;
    logic            cal_en;
    logic            read_req;
    logic [3:0]      read_row;
    logic            win_en;
    logic [3:0]      win_first;
    logic [3:0]      win_last;
    logic            read_ready;
    logic            read_grant;
    logic [ROWS-1:0] sel, selb, calg, cald, cals, calsb, clampb;
    logic            sample;
    logic [3:0]      sample_row;

    sequencer dut (.*);

    always #50 if (run_clock) clk = !clk;

    // Every output bit, and those seen unknown
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit checking = 1'b0;
    int checks = 0;

    assign outputs = {read_ready, read_grant, sel, selb, calg, cald, cals, calsb, clampb, sample, sample_row};

    function automatic void check_outputs();
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown[b] = 1'b1;
        checks++;
    endfunction

    // Look at the outputs just after each edge and half a cycle later
    always @(posedge clk) if (checking) #1 check_outputs();
    always @(negedge clk) if (checking) check_outputs();

    task automatic drive_unknown();
        cal_en = 1'bx;
        read_req = 1'bx;
        read_row = 'x;
        win_en = 1'bx;
        win_first = 'x;
        win_last = 'x;
    endtask

    task automatic drive_idle();
        cal_en = 1'b1;
        read_req = 1'b0;
        read_row = '0;
        win_en = 1'b0;
        win_first = '0;
        win_last = '0;
    endtask

    // Release reset between edges, keep the inputs unknown a while, then drive them
    task automatic release_and_check();
        @(negedge clk);
        rst_n = 1'b1;
        repeat (UNKNOWN_INPUT_CYCLES) @(negedge clk);
        drive_idle();
        repeat (CHECKED_CYCLES - UNKNOWN_INPUT_CYCLES) @(negedge clk);
        checking = 1'b0;
    endtask

    function automatic string unknown_lines();
        string names;
        names = "";
        if (unknown[OUTPUT_BITS-1]) names = {names, " read_ready"};
        if (unknown[OUTPUT_BITS-2]) names = {names, " read_grant"};
        if (unknown[6*ROWS+5 +: ROWS] != '0) names = {names, " sel"};
        if (unknown[5*ROWS+5 +: ROWS] != '0) names = {names, " selb"};
        if (unknown[4*ROWS+5 +: ROWS] != '0) names = {names, " calg"};
        if (unknown[3*ROWS+5 +: ROWS] != '0) names = {names, " cald"};
        if (unknown[2*ROWS+5 +: ROWS] != '0) names = {names, " cals"};
        if (unknown[ROWS+5 +: ROWS] != '0) names = {names, " calsb"};
        if (unknown[5 +: ROWS] != '0) names = {names, " clampb"};
        if (unknown[4]) names = {names, " sample"};
        if (unknown[3:0] != '0) names = {names, " sample_row"};
        return names;
    endfunction

    int waited;

    initial begin
        // Power-up: reset from an unknown level, with the clock stopped
        $display("reset_tb: power-up reset with unknown inputs and no clock");
        drive_unknown();
        #1 rst_n = 1'b0;
        checking = 1'b1;
        #1 check_outputs();
        #500 check_outputs();

        $display("reset_tb: clock running in reset");
        run_clock = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
        $display("reset_tb: release with unknown inputs");
        release_and_check();

        // Reset in the middle of a windowed scan and a slot
        $display("reset_tb: running to a windowed scan");
        repeat (READS_OPEN_CYCLES) @(negedge clk);
        win_first = 4'd3;
        win_last = 4'd9;
        win_en = 1'b1;
        waited = 0;
        while ((sel == '0 || calsb == '1 || calg == '0) && waited < 4000) begin
            @(negedge clk);
            waited++;
        end
        if (sel == '0 || calsb == '1 || calg == '0) begin
            $display("reset_tb: stopped, no scan read during a slot's diode phase within %0d cycles", waited);
            $finish;
        end

        $display("reset_tb: reset during the scan, inputs unknown");
        #20 rst_n = 1'b0;
        drive_unknown();
        checking = 1'b1;
        #1 check_outputs();
        repeat (RESET_CYCLES) @(negedge clk);
        $display("reset_tb: release with unknown inputs");
        release_and_check();

        $display("reset_tb: %0d checks, %0d output bits unknown%s", checks, $countones(unknown), unknown_lines());
        $display("figure reset_unknowns = %0d", $countones(unknown));
        $display("reset_tb: done");
        $finish;
    end

endmodule
