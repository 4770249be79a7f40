// Row sequencer with read host for d_cosim

`timescale 1ns / 1ps

`ifndef SEQUENCER_PROGRAM
`define SEQUENCER_PROGRAM "tests/cases/reads_function.mem"
`endif

// The Icarus shim of d_cosim passes no more than 32 bits of a port, so every
// group of row lines leaves in a port of its own.
module sequencer_cosim (
    input  logic        rst_n,
    output logic [15:0] sel,
    output logic [15:0] selb,
    output logic [15:0] calg,
    output logic [15:0] cald,
    output logic [15:0] cals,
    output logic [15:0] calsb,
    output logic [15:0] clampb,
    output logic        sample,
    output logic [3:0]  sample_row
);

    localparam int ENTRIES = 64;
    localparam logic [27:0] END_OF_PROGRAM = 28'hfff_ffff;

    logic        clk;
    logic        cal_en, read_req, read_ready, read_grant;
    logic [3:0]  read_row;

    // Leave the windowed scan off, so the program's reads are the only ones
    logic        win_en;
    logic [3:0]  win_first, win_last;

    assign win_en = 1'b0;
    assign win_first = '0;
    assign win_last = '0;

    // Run the 10 MHz bench clock here, rising 1 ns after each 100 ns
    // A clock from the analog side would put a time point of the whole column
    // on every edge. The plusarg lead+NS runs the clock that many ns early, for
    // a bench that delays every output by the same lead.
    int lead_ns;

    initial begin
        if (!$value$plusargs("lead+%d", lead_ns)) lead_ns = 0;
        clk = 1'b0;
        #(((1 - lead_ns) % 100 + 100) % 100) clk = 1'b1;
        forever #50 clk = ~clk;
    end

    sequencer dut (.*);

    // Load the program
    // A plusarg names the program because ngspice's parser mangles a quoted
    // define or an equals sign in the model's sim_args (+program+PATH).
    logic [27:0] program_words [ENTRIES];
    string       program_path;

    initial begin
        for (int i = 0; i < ENTRIES; i++) program_words[i] = END_OF_PROGRAM;
        if (!$value$plusargs("program+%s", program_path)) program_path = `SEQUENCER_PROGRAM;
        $readmemh(program_path, program_words);
        $display("sequencer_cosim: program %s", program_path);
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

    // Hold each request until the edge that takes it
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
                if (read_ready) begin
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
        if (rst_n && read_req && read_ready) $display("sequencer_cosim: cycle %0d read row %0d", cycle + 1, read_row);
        if (rst_n && sample) $display("sequencer_cosim: cycle %0d sample row %0d", cycle, sample_row);
        if (rst_n && dut.slot_run && dut.slot_cycle == '0)
            $display("sequencer_cosim: cycle %0d slot row %0d", cycle, dut.cal_row);
    end

endmodule
