// Column model testbench on a bench schedule

`timescale 1ns / 1ps

module model_tb;

    parameter real FIRST_NS = 20000.0;
    parameter real SLOT_NS = 51200.0;
    parameter real READ_NS = 5044000.0;
    parameter real LENGTH_NS = 1600.0;
    parameter real SAMPLE_NS = 1500.0;

    localparam int ROWS = 16;
    localparam real CYCLE_NS = 100.0;
    localparam real RESET_NS = 15000.0;

    logic [ROWS-1:0] sel = '0;
    logic [ROWS-1:0] selb = '1;
    logic [ROWS-1:0] calg = '0;
    logic [ROWS-1:0] cald = '0;
    logic [ROWS-1:0] cals = '1;
    logic [ROWS-1:0] calsb = '1;
    real             out;

    column_model #(.ROWS(ROWS)) model (.*);

    string parameter_path;
    string out_path;
    int    out_file;

    function automatic real light(input int row);
        return 10e-12 * 10.0 ** (4.0 * row / (ROWS - 1));
    endfunction

    // Load parameters and light
    initial begin
        if (!$value$plusargs("parameters+%s", parameter_path)) $fatal(1, "model_tb: no +parameters+FILE");
        if (!$value$plusargs("out+%s", out_path)) out_path = "model_reads.dat";
        model.load_parameters(parameter_path);
        for (int r = 0; r < ROWS; r++) model.set_light(r, light(r));
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        $fdisplay(out_file, "row current_a out_v");
    end

    // Release the reset tie to VREF
    initial #(RESET_NS) cals = '0;

    // Calibrate each row in turn and read it, on the bench's phase table
    for (genvar r = 0; r < ROWS; r++) begin : rows
        initial begin
            #(FIRST_NS + r * SLOT_NS) calsb[r] = 1'b0;
            #(1 * CYCLE_NS) calg[r] = 1'b1;
            #(1 * CYCLE_NS) cald[r] = 1'b1;
            #(1 * CYCLE_NS) cals[r] = 1'b1;
            #(480 * CYCLE_NS) calg[r] = 1'b0;
            #(1 * CYCLE_NS) begin
                cals[r] = 1'b0;
                cald[r] = 1'b0;
            end
            #(201 * CYCLE_NS) calsb[r] = 1'b1;
        end

        initial begin
            #(READ_NS + r * LENGTH_NS) begin
                sel[r] = 1'b1;
                selb[r] = 1'b0;
            end
            #(SAMPLE_NS) $fdisplay(out_file, "%0d %.6g %.9f", r, light(r), out);
            #(LENGTH_NS - SAMPLE_NS) begin
                sel[r] = 1'b0;
                selb[r] = 1'b1;
            end
        end
    end

    // Finish after the last read
    initial begin
        #(READ_NS + ROWS * LENGTH_NS + 1000.0);
        $fclose(out_file);
        $display("model_tb: done");
        $finish;
    end

endmodule
