// Row sequencer with read host for d_cosim

`timescale 1ns / 1ps

`ifndef SEQUENCER_PROGRAM
`define SEQUENCER_PROGRAM "tests/cases/reads_function.mem"
`endif

module sequencer_cosim (
    input  logic [1:0]   controls,
    output logic [100:0] lines
);

    localparam int ENTRIES = 64;
    localparam logic [27:0] END_OF_PROGRAM = 28'hfff_ffff;

    logic        clk, rst_n;
    logic        cal_en, read_req, read_grant, sample;
    logic [3:0]  read_row, sample_row;
    logic [15:0] sel, selb, calg, cald, cals, calsb;

    assign clk = controls[0];
    assign rst_n = controls[1];

    sequencer dut (.*);

    // Bit 0 is SEL0, and bit 100 is SROW3
    assign lines = {sample_row, sample, calsb, cals, cald, calg, selb, sel};

    // Load the program
    logic [27:0] program_words [ENTRIES];

    initial begin
        for (int i = 0; i < ENTRIES; i++) program_words[i] = END_OF_PROGRAM;
        $readmemh(`SEQUENCER_PROGRAM, program_words);
        $display("sequencer_cosim: program %s", `SEQUENCER_PROGRAM);
    end

    // Step through the program
    int          cycle;
    int          index;
    logic [27:0] word;
    logic [19:0] earliest;
    logic        set_only;

    assign word = (index < ENTRIES) ? program_words[index] : END_OF_PROGRAM;
    assign earliest = word[27:8];
    assign set_only = word[5];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
            index <= 0;
            cal_en <= 1'b1;
            read_req <= 1'b0;
            read_row <= '0;
        end else begin
            cycle <= cycle + 1;
            if (read_req) begin
                if (read_grant) begin
                    read_req <= 1'b0;
                    index <= index + 1;
                end
            end else if (word != END_OF_PROGRAM && cycle + 1 >= int'(earliest)) begin
                cal_en <= word[4];
                if (set_only) begin
                    index <= index + 1;
                end else begin
                    read_req <= 1'b1;
                    read_row <= word[3:0];
                end
            end
        end
    end

    // Report progress
    always @(posedge clk) begin
        if (rst_n && read_grant) $display("sequencer_cosim: cycle %0d grant row %0d", cycle, read_row);
        if (rst_n && sample) $display("sequencer_cosim: cycle %0d sample row %0d", cycle, sample_row);
        if (rst_n && dut.slot_run && dut.slot_cycle == '0)
            $display("sequencer_cosim: cycle %0d slot row %0d", cycle, dut.cal_row);
    end

endmodule
