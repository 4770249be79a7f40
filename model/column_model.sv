// Ditcal column real-number model

`timescale 1ns / 1ps

module column_model #(
    parameter int ROWS = 16
) (
    input  logic [ROWS-1:0] sel,
    input  logic [ROWS-1:0] selb,
    input  logic [ROWS-1:0] calg,
    input  logic [ROWS-1:0] cald,
    input  logic [ROWS-1:0] cals,
    input  logic [ROWS-1:0] calsb,
    output real             out
);

    localparam real STEP_NS = 100.0;
    localparam real LN10 = 2.302585093;
    localparam int KNOTS = 5;
    localparam int PARAMETERS = 17 + 3 * KNOTS;

    // Defaults are the model bench's fit at tt, 2026-12-23

    // Log law of a calibrated pixel, in x = log10(I / 1 nA)
    //   pd = vref + cal_offset - slope x + bow x^2 + bend x^3
    real vref = 0.4523;
    real cal_offset = 0.01768;
    real slope = 0.06777;
    real bow = -0.0007454;
    real bend = -0.0001732;

    // Follower and column source, around a log node of PD_MID
    //   col = follower_offset + follower_gain d + follower_curve d^2 + follower_cube d^3,
    //   d = pd - PD_MID
    localparam real PD_MID = 0.45;
    real follower_offset = 0.9156;
    real follower_gain = 1.003;
    real follower_curve = -0.005164;
    real follower_cube = -0.1831;

    // Buffer in unity gain, around a column line of COL_MID
    //   out = col + buffer_offset + (buffer_gain - 1) (col - COL_MID)
    localparam real COL_MID = 0.9;
    real buffer_offset = -0.0002368;
    real buffer_gain = 0.9997;

    // Read settling as one time constant from select, and the output with no
    // row selected, where the column source pulls the line up
    real settle_tau_ns = 19.49;
    real out_idle = 1.661;

    // Log node capacitance, which sets the recovery after a slot
    real log_node_cap = 1.763e-13;

    // Log node drift after the gate is held (V/s, negative for a falling gate)
    real droop_rate = -0.00425;

    // Dip at the join and select kick at the sample, at each decade from 10 pA
    //   dip: level minus log node just after CALSB rises
    //   dip_first: the same after reset, which tied the log node to VREF
    //   kick: log node moved by the select, 1.5 us after it
    real dip [KNOTS] = '{0.00412, 0.036, 0.108, 0.0628, 0.0094};
    real dip_first [KNOTS] = '{0.151, 0.175, 0.128, 0.0625, 0.00977};
    real kick [KNOTS] = '{-5.6e-05, 5.75e-06, -3.5e-05, -4.62e-05, -1e-06};

    // Frame statistics: output offsets of each pixel at 10 pA, 1 nA and 100 nA,
    // and of the column's own buffer and source
    real pixel_offset [3 * ROWS];
    real column_offset = 0.0;

    // Row state
    real light [ROWS];
    real hold_ns [ROWS];
    real join_ns [ROWS];
    real join_pd [ROWS];
    bit  calibrated [ROWS];

    initial begin
        for (int r = 0; r < ROWS; r++) begin
            light[r] = 1e-9;
            hold_ns[r] = 0.0;
            join_ns[r] = 0.0;
            join_pd[r] = 0.0;
            calibrated[r] = 1'b0;
        end
        for (int i = 0; i < 3 * ROWS; i++) pixel_offset[i] = 0.0;
        out = out_idle;
    end

    task automatic set_light(input int row, input real amps);
        light[row] = amps;
    endtask

    task automatic set_pixel_offset(input int row, input real at_10pa, input real at_1na, input real at_100na);
        pixel_offset[3 * row] = at_10pa;
        pixel_offset[3 * row + 1] = at_1na;
        pixel_offset[3 * row + 2] = at_100na;
    endtask

    // Interpolate the dip or kick table in x, held flat outside 10 pA to 100 nA
    localparam int DIP = 0;
    localparam int DIP_FIRST = 1;
    localparam int KICK = 2;

    function automatic real knot(input int which, input int index);
        case (which)
            DIP: return dip[index];
            DIP_FIRST: return dip_first[index];
            default: return kick[index];
        endcase
    endfunction

    function automatic real decade_table(input int which, input real x);
        real position;
        int  index;
        position = x + 2.0;
        if (position <= 0.0) return knot(which, 0);
        if (position >= KNOTS - 1) return knot(which, KNOTS - 1);
        index = $rtoi($floor(position));
        return knot(which, index) + (position - index) * (knot(which, index + 1) - knot(which, index));
    endfunction

    function automatic real decade(input real amps);
        return $log10(amps / 1e-9);
    endfunction

    // Settled log node of a freshly calibrated pixel
    function automatic real log_level(input real amps);
        real x;
        x = decade(amps);
        return vref + cal_offset - slope * x + bow * x * x + bend * x * x * x;
    endfunction

    // Log node voltage for one e-fold of current, from the local slope
    function automatic real efold_volts(input real amps);
        real x;
        x = decade(amps);
        return (slope - 2.0 * bow * x - 3.0 * bend * x * x) / LN10;
    endfunction

    function automatic real follower(input real pd);
        real d;
        d = pd - PD_MID;
        return follower_offset + follower_gain * d + follower_curve * d * d + follower_cube * d * d * d;
    endfunction

    function automatic real buffer(input real col);
        return col + buffer_offset + (buffer_gain - 1.0) * (col - COL_MID);
    endfunction

    // Sample of a settled, freshly calibrated row, without the frame's offsets
    function automatic real settled_out(input real amps);
        return buffer(follower(log_level(amps) + decade_table(KICK, decade(amps))));
    endfunction

    // Light that gives a sample, by bisection over 10 fA to 1 uA
    function automatic real light_of(input real volts);
        real low, high, middle;
        low = -5.0;
        high = 3.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (settled_out(1e-9 * 10.0 ** middle) > volts) low = middle;
            else high = middle;
        end
        return 1e-9 * 10.0 ** (0.5 * (low + high));
    endfunction

    // Log node of a row, recovering from its join towards its drooping level
    // With u = exp((pd - level) / V), the log node obeys du/dt = (1 - u) / tau,
    // tau = C V / I, so u relaxes exponentially even for a large dip.
    function automatic real log_node(input int row, input real now_ns);
        real level, volts, tau_ns, start, u;
        if (!calibrated[row] || !calsb[row]) return vref;
        level = log_level(light[row]) + droop_rate * (now_ns - hold_ns[row]) * 1e-9;
        volts = efold_volts(light[row]);
        tau_ns = log_node_cap * volts / light[row] * 1e9;
        start = $exp((join_pd[row] - level) / volts);
        u = 1.0 - (1.0 - start) * $exp(-(now_ns - join_ns[row]) / tau_ns);
        return level + volts * $ln(u);
    endfunction

    // Output offset of a row's pixel at its light
    function automatic real row_offset(input int row);
        real x, position;
        x = decade(light[row]);
        position = x / 2.0;
        if (position <= -1.0) return pixel_offset[3 * row];
        if (position >= 1.0) return pixel_offset[3 * row + 2];
        if (position < 0.0)
            return pixel_offset[3 * row + 1] + position * (pixel_offset[3 * row + 1] - pixel_offset[3 * row]);
        return pixel_offset[3 * row + 1] + position * (pixel_offset[3 * row + 2] - pixel_offset[3 * row + 1]);
    endfunction

    // Calibration events of each row
    for (genvar r = 0; r < ROWS; r++) begin : row_events
        always @(negedge calg[r]) hold_ns[r] = $realtime;

        always @(posedge calsb[r]) begin
            if (hold_ns[r] > 0.0) begin
                join_ns[r] = $realtime;
                join_pd[r] = log_level(light[r]) - decade_table(calibrated[r] ? DIP : DIP_FIRST, decade(light[r]));
                calibrated[r] = 1'b1;
            end
        end
    end

    // Settle the output towards the selected row, or the idle level, every step
    always #(STEP_NS) begin : settle
        int  selected;
        real pd, target;
        selected = -1;
        for (int r = 0; r < ROWS; r++) if (sel[r] && !selb[r]) selected = r;
        target = out_idle;
        if (selected >= 0) begin
            pd = log_node(selected, $realtime) + decade_table(KICK, decade(light[selected]));
            target = buffer(follower(pd)) + row_offset(selected) + column_offset;
        end
        out = target + (out - target) * $exp(-STEP_NS / settle_tau_ns);
    end

    // Read the parameters of one corner, as `name value` lines
    task automatic load_parameters(input string path);
        int    file, found, count;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "column_model: cannot open %s", path);
        count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", name, value);
            if (found != 2) begin
                if ($feof(file) && found <= 0) break;
                $fatal(1, "column_model: %s: unreadable line after %0d parameters", path, count);
            end
            count++;
            if (name == "vref") vref = value;
            else if (name == "cal_offset") cal_offset = value;
            else if (name == "slope") slope = value;
            else if (name == "bow") bow = value;
            else if (name == "bend") bend = value;
            else if (name == "follower_offset") follower_offset = value;
            else if (name == "follower_gain") follower_gain = value;
            else if (name == "follower_curve") follower_curve = value;
            else if (name == "follower_cube") follower_cube = value;
            else if (name == "buffer_offset") buffer_offset = value;
            else if (name == "buffer_gain") buffer_gain = value;
            else if (name == "settle_tau_ns") settle_tau_ns = value;
            else if (name == "out_idle") out_idle = value;
            else if (name == "log_node_cap") log_node_cap = value;
            else if (name == "droop_rate") droop_rate = value;
            else if (name == "dip_10pa") dip[0] = value;
            else if (name == "dip_100pa") dip[1] = value;
            else if (name == "dip_1na") dip[2] = value;
            else if (name == "dip_10na") dip[3] = value;
            else if (name == "dip_100na") dip[4] = value;
            else if (name == "dip_first_10pa") dip_first[0] = value;
            else if (name == "dip_first_100pa") dip_first[1] = value;
            else if (name == "dip_first_1na") dip_first[2] = value;
            else if (name == "dip_first_10na") dip_first[3] = value;
            else if (name == "dip_first_100na") dip_first[4] = value;
            else if (name == "kick_10pa") kick[0] = value;
            else if (name == "kick_100pa") kick[1] = value;
            else if (name == "kick_1na") kick[2] = value;
            else if (name == "kick_10na") kick[3] = value;
            else if (name == "kick_100na") kick[4] = value;
            else if (name == "column_offset") column_offset = value;
            else if (name == "step_ns") begin
                if (value != STEP_NS) $fatal(1, "column_model: step of %g ns, built for %g", value, STEP_NS);
            end
            else $fatal(1, "column_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (count != PARAMETERS) $fatal(1, "column_model: %s gives %0d parameters, expected %0d", path, count, PARAMETERS);
        $display("column_model: %0d parameters from %s", count, path);
    endtask

endmodule
