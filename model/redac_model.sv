// Relaxation DAC analog path as real numbers
`timescale 1ns / 1ps

module redac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic [8:0] trim,
    input  logic       calibrate,
    input  logic       chop,
    input  logic       order,
    output logic       decision,
    output logic       done,
    output logic       ready
);

    localparam int SCALARS = 16;
    localparam int LEVELS = 6;
    localparam int NAMES = SCALARS + 6 * LEVELS;
    localparam int STEPS = 20;
    localparam real NS = 1e9;
    localparam real CENTRE = 0.75;
    localparam real GAUSS = 1e6;

    // block parameters, SI units
    real period, vrefl, vrefh, tau_high, tau_low, last_digit_s, end_step_high, end_step_low;
    real cap_coefficient, follower_tau;
    real comparator_offset, noise_rcn, noise_follower, noise_buffer, noise_comparator, edge_skew_s;

    // transfer curves of the follower (0), hold (1) and buffer (2), input and output at each level
    real curve_in[3 * LEVELS], curve_out[3 * LEVELS];

    // node voltages
    real rcn, fol, hld, vout;

    // driver and switch state, as retimed at the rising edge
    logic drive_on, drive_high, closed, clearing, tracking, opening_due, comparator_out, loaded;
    logic change_due, change_high;
    real opening_ns, change_ns, last_ns, rise_ns, buffer_noise;
    integer seed;

    logic drive_enable, drive_data, connect, reset, hold, narrow, swap, strobe, compare_enable;

    redac_logic logic_core (
        .clk, .rst_n, .code, .trim, .calibrate, .chop, .order,
        .comparator(comparator_out),
        .drive_enable, .drive_data, .connect, .reset, .hold, .narrow, .swap, .strobe, .compare_enable,
        .decision, .done, .ready
    );

    // names in the order of the values read
    function automatic string name_of(int index);
        case (index)
            0: return "period";
            1: return "vrefl";
            2: return "vrefh";
            3: return "tau_high";
            4: return "tau_low";
            5: return "last_digit_s";
            6: return "end_step_high";
            7: return "end_step_low";
            8: return "cap_coefficient";
            9: return "follower_tau";
            10: return "comparator_offset";
            11: return "noise_rcn";
            12: return "noise_follower";
            13: return "noise_buffer";
            14: return "noise_comparator";
            15: return "edge_skew_s";
            default: return curve_name(index - SCALARS);
        endcase
    endfunction

    // curve values in the order stage, side, level
    function automatic string curve_name(int index);
        string stage, side;
        if (index < 0 || index >= 6 * LEVELS)
            return "";
        case (index / (2 * LEVELS))
            0: stage = "follower";
            1: stage = "hold";
            default: stage = "buffer";
        endcase
        side = (index / LEVELS) % 2 ? "out" : "in";
        return $sformatf("%s_%s_%0d", stage, side, index % LEVELS);
    endfunction

    function automatic int index_of(string name);
        for (int i = 0; i < NAMES; i++)
            if (name_of(i) == name)
                return i;
        return -1;
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, GAUSS) / GAUSS;
    endfunction

    // read the parameter file
    task automatic load(string path);
        real values[NAMES];
        bit seen[NAMES];
        string line, name_part, value_part, name, extra;
        real value;
        int handle, number, cut, equals, index;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "redac_model: cannot open the parameter file '%s'", path);
        number = 0;
        while ($fgets(line, handle)) begin
            number++;

            // strip the comment
            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (cut < 0 && line[i] == "#")
                    cut = i;
            if (cut == 0)
                line = "";
            else if (cut > 0)
                line = line.substr(0, cut - 1);
            if ($sscanf(line, "%s", name) < 1)
                continue;

            // split at the one equals sign
            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=")
                    equals = equals < 0 ? i : -2;
            if (equals <= 0)
                $fatal(1, "redac_model: %s:%0d is not 'name = value'", path, number);
            name_part = line.substr(0, equals - 1);
            value_part = "";
            if (equals + 1 < line.len())
                value_part = line.substr(equals + 1, line.len() - 1);
            if ($sscanf(name_part, "%s %s", name, extra) != 1)
                $fatal(1, "redac_model: %s:%0d has no single name", path, number);
            if ($sscanf(value_part, "%f %s", value, extra) != 1 || value != value)
                $fatal(1, "redac_model: %s:%0d has a garbled value for %s", path, number, name);

            index = index_of(name);
            if (index < 0)
                $fatal(1, "redac_model: %s:%0d names the unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "redac_model: %s:%0d sets %s a second time", path, number, name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(handle);

        for (int i = 0; i < NAMES; i++)
            if (!seen[i])
                $fatal(1, "redac_model: %s lacks the parameter %s", path, name_of(i));

        period = values[0];
        vrefl = values[1];
        vrefh = values[2];
        tau_high = values[3];
        tau_low = values[4];
        last_digit_s = values[5];
        end_step_high = values[6];
        end_step_low = values[7];
        cap_coefficient = values[8];
        follower_tau = values[9];
        comparator_offset = values[10];
        noise_rcn = values[11];
        noise_follower = values[12];
        noise_buffer = values[13];
        noise_comparator = values[14];
        edge_skew_s = values[15];
        for (int stage = 0; stage < 3; stage++)
            for (int k = 0; k < LEVELS; k++) begin
                curve_in[stage * LEVELS + k] = values[SCALARS + (2 * stage) * LEVELS + k];
                curve_out[stage * LEVELS + k] = values[SCALARS + (2 * stage + 1) * LEVELS + k];
            end

        // check what the equations divide by
        if (!(period > 0 && tau_high > 0 && tau_low > 0 && follower_tau >= 0))
            $fatal(1, "redac_model: period, tau_high and tau_low must be positive and follower_tau not negative");
        if (!(last_digit_s * NS > -0.4 * period * NS && last_digit_s * NS < 0.4 * period * NS))
            $fatal(1, "redac_model: last_digit_s of %g s is not within 0.4 periods", last_digit_s);
        if (!(edge_skew_s * NS > -0.4 * period * NS && edge_skew_s * NS < 0.4 * period * NS))
            $fatal(1, "redac_model: edge_skew_s of %g s is not within 0.4 periods", edge_skew_s);
        if (noise_rcn < 0 || noise_follower < 0 || noise_buffer < 0 || noise_comparator < 0)
            $fatal(1, "redac_model: a noise is negative");
        for (int i = 0; i < 3 * LEVELS; i++)
            if (i % LEVELS && !(curve_in[i] > curve_in[i - 1]))
                $fatal(1, "redac_model: the inputs of curve %s do not rise", curve_name(2 * LEVELS * (i / LEVELS)));
    endtask

    // a stage's output, straight between its measured levels and along the end segments beyond them
    function automatic real transfer(int stage, real level);
        int k;
        k = stage * LEVELS;
        while (k < stage * LEVELS + LEVELS - 2 && level > curve_in[k + 1])
            k++;
        return curve_out[k] + (curve_out[k + 1] - curve_out[k]) * (level - curve_in[k]) / (curve_in[k + 1] - curve_in[k]);
    endfunction

    // follower output after a step h in which its input moved linearly from u0 to u1
    function automatic real lag(real start, real u0, real u1, real h);
        real slope, decay;
        if (follower_tau <= 0)
            return u1;
        slope = (u1 - u0) / h;
        decay = $exp(-h / follower_tau);
        return u1 - slope * follower_tau + (start - u0 + slope * follower_tau) * decay;
    endfunction

    // integrate the path up to a time in ns with the switch state held
    task automatic relax(real stop_ns);
        real span, h, target, tau, begin_rcn, estimate, moved;
        int steps;
        bit moving;

        span = stop_ns - last_ns;
        if (span <= 0)
            return;
        moving = closed && drive_on && !clearing;

        // sub-step only while RCN moves and something bends its path
        steps = moving && (follower_tau > 0 || cap_coefficient != 0) ? $rtoi($ceil(span / (period * NS / STEPS))) : 1;
        h = span / steps / NS;

        if (clearing)
            rcn = vrefl;
        target = drive_high ? vrefh : vrefl;
        for (int i = 0; i < steps; i++) begin
            begin_rcn = rcn;
            if (moving) begin
                // take tau at the middle of the step, since C follows the level
                tau = (drive_high ? tau_high : tau_low) * (1 + cap_coefficient * (rcn - CENTRE));
                estimate = target + (rcn - target) * $exp(-h / 2 / tau);
                tau = (drive_high ? tau_high : tau_low) * (1 + cap_coefficient * (estimate - CENTRE));
                rcn = target + (rcn - target) * $exp(-h / tau);
            end
            fol = lag(fol, transfer(0, begin_rcn), transfer(0, rcn), h);
        end
        last_ns = stop_ns;
        if (tracking)
            hld = fol;
        vout = transfer(2, hld) + buffer_noise;
    endtask

    // catch up to now, switching DRV and opening the end switch on the way when they are due
    task automatic advance();
        real now_ns;
        now_ns = $realtime;
        if (change_due && change_ns <= now_ns && !(opening_due && opening_ns < change_ns)) begin
            relax(change_ns);
            drive_high = change_high;
            change_due = 0;
        end
        if (opening_due && opening_ns <= now_ns) begin
            relax(opening_ns);
            rcn += (drive_high ? end_step_high : end_step_low) + noise_rcn * gauss();
            closed = 0;
            opening_due = 0;
        end
        if (change_due && change_ns <= now_ns) begin
            relax(change_ns);
            drive_high = change_high;
            change_due = 0;
        end
        relax(now_ns);
    endtask

    initial begin
        reg [8*1024-1:0] path_bits;
        string path;

        if (!$value$plusargs("parameters=%s", path_bits))
            $fatal(1, "redac_model: no +parameters=PATH given");
        path = $sformatf("%0s", path_bits);
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        load(path);

        // start from a cleared network with the hold closed
        rcn = vrefl;
        fol = transfer(0, rcn);
        hld = fol;
        buffer_noise = 0;
        vout = transfer(2, hld);
        {drive_on, drive_high, closed, clearing, tracking, opening_due, comparator_out, change_due, change_high} = '0;
        last_ns = $realtime;
        rise_ns = -1;
        loaded = 1;
    end

    // driver and end switch retime at the rising edge
    always @(posedge clk) begin
        if (loaded) begin
            advance();
            if (rise_ns >= 0 && ($realtime - rise_ns - period * NS > 1e-3 || rise_ns + period * NS - $realtime > 1e-3))
                $fatal(1, "redac_model: clock period %g ns differs from the parameter's %g ns", $realtime - rise_ns, period * NS);
            rise_ns = $realtime;
            drive_on = drive_enable === 1'b1;
            if (!change_due)
                drive_high = drive_data === 1'b1;
            if (connect === 1'b1) begin
                closed = 1;
                opening_due = 0;
            end
        end
    end

    // keep the nodes current between rising edges
    always @(negedge clk)
        if (loaded)
            advance();

    // DRV rises later than it falls by edge_skew_s, split about the rising edge that retimes the digit.
    always @(drive_data)
        if (loaded && rise_ns >= 0) begin
            advance();
            change_high = drive_data === 1'b1;
            change_ns = rise_ns + period * NS + (change_high ? 0.5 : -0.5) * edge_skew_s * NS;
            change_due = 1;
        end

    // The switch opens at the rising edge after CONNECT falls, later by the last digit's own excess.
    always @(negedge connect)
        if (loaded && closed) begin
            advance();
            opening_ns = (rise_ns >= 0 ? rise_ns : $realtime) + period * NS + last_digit_s * NS;
            opening_due = 1;
        end

    always @(reset)
        if (loaded) begin
            advance();
            clearing = reset === 1'b1;
            if (clearing)
                rcn = vrefl;
        end

    // hold tracks while HOLD is low and keeps FOL with its pedestal when it rises
    always @(hold)
        if (loaded) begin
            advance();
            if (tracking && hold === 1'b1) begin
                hld = transfer(1, fol + noise_follower * gauss());
                buffer_noise = noise_buffer * gauss();
                vout = transfer(2, hld) + buffer_noise;
            end
            tracking = hold === 1'b0;
            if (tracking) begin
                hld = fol;
                vout = transfer(2, hld) + buffer_noise;
            end
        end

    // comparator with its input swap, latched until the next strobe
    always @(posedge strobe)
        if (loaded) begin
            real sensed;
            advance();
            sensed = hld - (fol + noise_follower * gauss());
            if (swap === 1'b1)
                sensed = -sensed;
            comparator_out = sensed + comparator_offset + noise_comparator * gauss() > 0;
        end

endmodule
