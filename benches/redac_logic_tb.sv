// Self-checking bench of the relaxation DAC logic in the real-number model
`timescale 1ns / 1ps

module redac_logic_tb;

    localparam int LAST = 19;
    localparam int PRINTED = 200;
    localparam real LSB = 1.0 / 1024;

    // The ideal model integrates the same exponential recursion in double precision, so only rounding
    // separates the two. The least digit moves VOUT by about 0.17 LSB at tau = 193 ns, so 0.01 LSB
    // still fails on a single wrong digit or a clock too many or too few.
    localparam real VOUT_TOLERANCE = 0.01 * LSB;

    // forms closer than this count as a tie, and their decision is not judged
    localparam real TIE = 1e-9;

    localparam int NORMAL = 0;
    localparam int FIRST = 1;
    localparam int SECOND = 2;

    logic clk = 1'b0;
    logic rst_n;
    logic [9:0] code = 10'd0;
    logic [8:0] trim = 9'd0;
    logic calibrate = 1'b0;
    logic chop = 1'b0;
    logic order = 1'b0;
    wire decision, done, ready;

    redac_model dut (.*);

    // rising edges at 50 ns + n 100 ns
    always #50 clk = !clk;

    // logic outputs inside the model
    wire drive_enable = dut.logic_core.drive_enable;
    wire drive_data = dut.logic_core.drive_data;
    wire connect = dut.logic_core.connect;
    wire reset = dut.logic_core.reset;
    wire hold = dut.logic_core.hold;
    wire narrow = dut.logic_core.narrow;
    wire swap = dut.logic_core.swap;
    wire strobe = dut.logic_core.strobe;
    wire compare_enable = dut.logic_core.compare_enable;

    // reference digits from the project's arithmetic, by word and code
    logic [15:0] normal_digits[0:512*1024-1];
    logic [15:0] withheld_digits[0:512*1024-1];
    bit known_digits[0:512*1024-1];
    int calibration_word[$];
    int calibration_code[$];

    real q, vrefl, vrefh;
    int seed = 20261222;
    int failures = 0;

    // what the bench expects of the frame being converted
    int clock_index = LAST;
    int conversion_mode, conversion_word, conversion_code, order_used;
    bit conversion_stale = 1, conversion_withhold;

    // what the bench expects of the frame being driven
    int drive_mode = NORMAL;
    logic [15:0] drive_digits = '0;
    bit frame_chop, frame_done, decision_known, expected_decision, decision_may_change;
    real held;
    bit held_known, released;

    int last_trim = -1;
    int stable_edges = 0;
    real last_rise = -1, last_fall = -1, strobe_rise = -1e9, hold_rise = -1e9;

    int frames, converted, blank, compares, judged_compares, ties, decisions_high, live_compares;
    int held_code;

    task automatic fail(string what);
        failures++;
        if (failures <= PRINTED)
            $display("FAIL %0t: %s", $realtime, what);
        if (failures == PRINTED)
            $display("further failures are counted and not printed");
    endtask

    task automatic expect_bit(string name, logic value, bit wanted);
        if (value !== wanted)
            fail($sformatf("%s is %b in clock %0d, expected %b", name, value, clock_index, wanted));
    endtask

    function automatic int pick(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic real volts(logic [15:0] digits);
        real value;
        value = vrefl;
        for (int i = 0; i < 16; i++)
            value = value * q + (digits[i] ? vrefh : vrefl) * (1 - q);
        return value;
    endfunction

    task automatic reference(input int word, input int value, input bit withhold, output logic [15:0] digits);
        int key;
        key = word * 1024 + value;
        digits = withhold ? withheld_digits[key] : normal_digits[key];
        if (!known_digits[key]) begin
            fail($sformatf("no reference digits for word %0d, code %0d", word, value));
            digits = '0;
        end
    endtask

    // read the reference files
    task automatic load_references();
        string path;
        int handle, word, value, count;
        logic [15:0] normal, withheld;

        if (!$value$plusargs("reference=%s", path))
            $fatal(1, "no +reference=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the reference digits '%s'", path);
        count = 0;
        while ($fscanf(handle, "%d %d %h %h\n", word, value, normal, withheld) == 4) begin
            if (word < 0 || word > 511 || value < 0 || value > 1023)
                $fatal(1, "the reference digits '%s' hold word %0d, code %0d", path, word, value);
            known_digits[word * 1024 + value] = 1;
            normal_digits[word * 1024 + value] = normal;
            withheld_digits[word * 1024 + value] = withheld;
            count++;
        end
        if (!$feof(handle) || count == 0)
            $fatal(1, "the reference digits '%s' are garbled after %0d lines", path, count);
        $fclose(handle);

        if (!$value$plusargs("calibration=%s", path))
            $fatal(1, "no +calibration=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the calibration cases '%s'", path);
        while ($fscanf(handle, "%d %d\n", word, value) == 2) begin
            calibration_word.push_back(word);
            calibration_code.push_back(value);
        end
        if (!$feof(handle) || calibration_word.size() == 0)
            $fatal(1, "the calibration cases '%s' are garbled", path);
        $fclose(handle);
        $display("reference: %0d conversions, %0d calibration cases", count, calibration_word.size());
    endtask

    // take the RC ratio from the model, which must hold the ideal parameters
    task automatic take_ratio();
        if (dut.tau_high != dut.tau_low || dut.last_digit_s != 0 || dut.end_step_high != 0 || dut.end_step_low != 0
                || dut.cap_coefficient != 0 || dut.comparator_offset != 0 || dut.noise_rcn != 0
                || dut.noise_follower != 0 || dut.noise_buffer != 0 || dut.noise_comparator != 0
                || dut.period != 100e-9)
            $fatal(1, "the logic bench needs the ideal parameters at a 100 ns clock");
        for (int i = 0; i < 3 * dut.LEVELS; i++)
            if (dut.curve_out[i] != dut.curve_in[i])
                $fatal(1, "the logic bench needs straight stages, and curve value %0d bends", i);
        q = $exp(-dut.period / dut.tau_high);
        vrefl = dut.vrefl;
        vrefh = dut.vrefh;
        $display("model: tau %.1f ns, q = %.6f", dut.tau_high * 1e9, q);
    endtask

    // outputs held by RST_N
    task automatic check_reset_values(string when);
        string name;
        if (drive_enable !== 1'b0) fail({"drive_enable is not 0 ", when});
        if (drive_data !== 1'b0) fail({"drive_data is not 0 ", when});
        if (connect !== 1'b0) fail({"connect is not 0 ", when});
        if (reset !== 1'b1) fail({"RST is not 1 ", when});
        if (hold !== 1'b1) fail({"HOLD is not 1 ", when});
        if (narrow !== 1'b1) fail({"NARROW is not 1 ", when});
        if (swap !== 1'b0) fail({"CHOP to the comparator is not 0 ", when});
        if (strobe !== 1'b0) fail({"STROBE is not 0 ", when});
        if (compare_enable !== 1'b0) fail({"CMP_EN is not 0 ", when});
        if (decision !== 1'b0) fail({"DECISION is not 0 ", when});
        if (done !== 1'b0) fail({"DONE is not 0 ", when});
        if (ready !== 1'b0) fail({"READY is not 0 ", when});
    endtask

    // outputs of one clock, 1 ns before the rising edge that ends it
    task automatic check_clock(int k);
        bit compare;
        real vout;
        compare = drive_mode == SECOND;
        vout = dut.vout;

        // registered on the rising edge
        expect_bit("RST", reset, k == 0);
        expect_bit("CHOP to the comparator", swap, frame_chop);
        expect_bit("DONE", done, frame_done);
        if (decision_known)
            expect_bit("DECISION", decision, expected_decision);
        else if ($isunknown(decision))
            fail("DECISION is unknown");

        // launched on the falling edge for the driver's next clock
        expect_bit("drive_enable", drive_enable, k < 17 || k == LAST);
        expect_bit("drive_data", drive_data, k < 16 ? drive_digits[k] : k == 16 ? drive_digits[15] : 1'b0);
        expect_bit("connect", connect, k < 16);
        expect_bit("HOLD", hold, compare || !(k == 17 || k == 18));
        expect_bit("NARROW", narrow, compare || k != 17);
        expect_bit("STROBE", strobe, compare && k == LAST);
        expect_bit("CMP_EN", compare_enable, drive_mode != NORMAL);

        // TRIM against READY
        if (trim != last_trim && ready !== 1'b0)
            fail($sformatf("READY is %b in clock %0d, in which TRIM moved from %0d to %0d", ready, k, last_trim, trim));
        else if (trim == last_trim && stable_edges >= 20 && ready !== 1'b1)
            fail($sformatf("READY is %b %0d clocks after TRIM settled at %0d", ready, stable_edges, trim));

        // the comparator is strobed and the hold opened well ahead of the edge that registers DECISION
        if (compare && k == LAST && ($realtime + 1 - strobe_rise < 40 || $realtime + 1 - hold_rise < 40))
            fail($sformatf("STROBE rose %.1f ns and HOLD %.1f ns before the edge that registers DECISION",
                           $realtime + 1 - strobe_rise, $realtime + 1 - hold_rise));
        decision_may_change = compare && k == LAST;

        // The compare frame drives the live form of the code present at its own start.
        if (k == LAST && compare && (dut.fol - volts(drive_digits) > VOUT_TOLERANCE
                                     || volts(drive_digits) - dut.fol > VOUT_TOLERANCE))
            fail($sformatf("FOL is %.6f V at the end of a compare frame, the live code's digits %h give %.6f V",
                           dut.fol, drive_digits, volts(drive_digits)));

        // VOUT keeps the held level until the hold tracks, and takes the new one once it opens
        if (held_known && (k == 16 || (k == LAST && compare)) && (vout - held > VOUT_TOLERANCE || held - vout > VOUT_TOLERANCE))
            fail($sformatf("VOUT is %.6f V in clock %0d, the held level is %.6f V", vout, k, held));
        if (k == LAST && !compare) begin
            held = volts(drive_digits);
            held_known = 1;
            if (vout - held > VOUT_TOLERANCE || held - vout > VOUT_TOLERANCE)
                fail($sformatf("VOUT is %.6f V for digits %h, the RC recursion gives %.6f V", vout, drive_digits, held));
        end
    endtask

    // the bench's own frame sequence, advanced at each rising edge
    task automatic advance(int k);
        int mode;
        stable_edges = trim == last_trim ? stable_edges + 1 : 1;
        last_trim = trim;
        if (k < 16 && trim != conversion_word)
            conversion_stale = 1;
        if (k != LAST) begin
            clock_index = k + 1;
            return;
        end

        // the compare that ends here
        frame_done = drive_mode == SECOND;
        if (frame_done) begin
            real live;
            live = volts(drive_digits);
            compares++;
            decision_known = held - live > TIE || live - held > TIE;
            if (decision_known) begin
                judged_compares++;
                expected_decision = held > live;
                decisions_high += expected_decision;
            end else
                ties++;
        end

        // drive what was converted
        frames++;
        if (conversion_stale) begin
            drive_digits = '0;
            drive_mode = NORMAL;
            blank++;
        end else begin
            reference(conversion_word, conversion_code, conversion_withhold, drive_digits);
            drive_mode = conversion_mode;
            converted++;
        end
        frame_chop = chop;

        // convert the next one, on a table that READY vouches for
        mode = NORMAL;
        if (conversion_mode == FIRST && !conversion_stale && ready === 1'b1) begin
            mode = SECOND;
            conversion_withhold = order_used;
            live_compares += code != held_code;
        end else if (calibrate && ready === 1'b1) begin
            mode = FIRST;
            order_used = order;
            conversion_withhold = !order;
            held_code = code;
        end else
            conversion_withhold = 0;
        conversion_mode = mode;
        conversion_word = trim;
        conversion_code = code;
        conversion_stale = ready !== 1'b1;
        clock_index = 0;
    endtask

    // checks 1 ns before every rising edge
    initial begin
        #49;
        forever begin
            if (rst_n !== 1'b1)
                check_reset_values("with RST_N low");
            else if (released) begin
                // The first falling edge after the release may or may not have launched drive_enable.
                released = 0;
                if ($isunknown(drive_enable))
                    fail("drive_enable is unknown after the release of RST_N");
                if (reset !== 1'b1 || ready !== 1'b0 || done !== 1'b0 || decision !== 1'b0 || swap !== 1'b0
                        || strobe !== 1'b0 || connect !== 1'b0 || drive_data !== 1'b0 || hold !== 1'b1
                        || narrow !== 1'b1 || compare_enable !== 1'b0)
                    fail("outputs left their reset values before the first edge after RST_N");
                advance(clock_index);
            end else begin
                check_clock(clock_index);
                advance(clock_index);
            end
            #100;
        end
    end

    // start every frame afresh from reset
    always @(negedge rst_n) begin
        clock_index = LAST;
        conversion_stale = 1;
        conversion_mode = NORMAL;
        drive_mode = NORMAL;
        drive_digits = '0;
        frame_chop = 0;
        frame_done = 0;
        decision_known = 1;
        expected_decision = 0;
        held_known = 0;
        stable_edges = 0;
        last_trim = -1;
        #1 check_reset_values("just after RST_N fell");
    end

    always @(posedge rst_n)
        released = 1;

    // edges of the clock and of the comparator controls
    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(posedge strobe) strobe_rise = $realtime;
    always @(posedge hold) hold_rise = $realtime;

    // The driver's and switches' controls are launched on the falling edge only.
    task automatic launched(string name);
        if (rst_n === 1'b1 && $realtime != last_fall)
            fail($sformatf("%s changed %.1f ns after a falling edge", name, $realtime - last_fall));
    endtask

    // HOLD and NARROW fall at the rising edge that opens the end switch, and rise on a falling edge.
    task automatic tracked(string name, logic value);
        if (rst_n === 1'b1 && value === 1'b0 && $realtime != last_rise)
            fail($sformatf("%s fell %.1f ns after a rising edge", name, $realtime - last_rise));
        else if (rst_n === 1'b1 && value !== 1'b0 && $realtime != last_fall)
            fail($sformatf("%s rose %.1f ns after a falling edge", name, $realtime - last_fall));
    endtask

    always @(drive_enable) launched("drive_enable");
    always @(drive_data) launched("drive_data");
    always @(connect) launched("connect");
    always @(hold) tracked("HOLD", hold);
    always @(narrow) tracked("NARROW", narrow);
    always @(strobe) launched("STROBE");
    always @(compare_enable) launched("CMP_EN");

    // RST, CHOP and DECISION move only on the rising edge, 40 ns or more after STROBE and the hold opening
    task automatic registered(string name);
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("%s changed %.1f ns after a rising edge", name, $realtime - last_rise));
        if (rst_n === 1'b1 && ($realtime - strobe_rise < 40 || $realtime - hold_rise < 40))
            fail($sformatf("%s changed %.1f ns after STROBE and %.1f ns after HOLD rose", name,
                           $realtime - strobe_rise, $realtime - hold_rise));
    endtask

    always @(reset) registered("RST");
    always @(swap) registered("CHOP to the comparator");
    always @(done) registered("DONE");
    always @(decision) begin
        registered("DECISION");
        if (rst_n === 1'b1 && !decision_may_change)
            fail("DECISION changed at an edge that ends no compare frame");
    end

    // stimulus helpers: inputs change between edges, never on a rising edge
    task automatic at_clock(int k);
        do @(posedge clk); while (clock_index != k || rst_n !== 1'b1);
        #(pick(5, 95));
    endtask

    // move into the next frame and on to a random clock of it
    task automatic next_frame();
        int k;
        k = pick(0, LAST);
        do @(posedge clk); while (clock_index != 0 || rst_n !== 1'b1);
        while (clock_index != k)
            @(posedge clk);
        #(pick(5, 95));
    endtask

    task automatic settle(int word);
        trim = word;
        repeat (2) at_clock(0);
        for (int i = 0; i < 4 && ready !== 1'b1; i++)
            at_clock(0);
        if (ready !== 1'b1)
            fail($sformatf("READY stays low at word %0d", word));
    endtask

    // every code at one word
    task automatic every_code(int word);
        $display("converting codes 0 to 1023 at word %0d", word);
        calibrate = 0;
        settle(word);
        for (int value = 0; value < 1024; value++) begin
            code = value;
            next_frame();
        end
        repeat (2) next_frame();
    endtask

    // one calibration cycle, CALIBRATE raised in one frame and dropped in the next
    task automatic calibration(int word, int value, bit chop_state, bit order_state);
        if (trim != word)
            settle(word);
        code = value;
        chop = chop_state;
        order = order_state;
        next_frame();
        calibrate = 1;
        next_frame();
        calibrate = 0;
        next_frame();
        if (pick(0, 1))
            chop = !chop;
        repeat (3) next_frame();
    endtask

    // a calibration cycle whose second frame carries another code, as the trim procedure's shifted live code
    task automatic shifted_calibration(int word, int value, int live, bit chop_state, bit order_state);
        if (trim != word)
            settle(word);
        code = value;
        chop = chop_state;
        order = order_state;
        next_frame();
        calibrate = 1;
        next_frame();
        calibrate = 0;
        code = live;
        next_frame();
        repeat (3) next_frame();
    endtask

    // TRIM moves in a chosen clock of a frame
    task automatic trim_change(int clock, int from, int to, bit calibrating);
        settle(from);
        calibrate = calibrating;
        code = pick(600, 1000);
        repeat (pick(1, 3)) at_clock(0);
        at_clock(clock);
        trim = to;
        if (pick(0, 3) == 0) begin
            // a second change while the table is built
            at_clock((clock + pick(1, 5)) % 20);
            trim = from;
        end
        repeat (3) begin
            at_clock(pick(0, LAST));
            code = pick(600, 1000);
        end
        calibrate = 0;
        repeat (2) next_frame();
    endtask

    // RST_N pulled low inside a chosen clock
    task automatic reset_in(int clock, bit calibrating);
        calibrate = calibrating;
        chop = pick(0, 1);
        order = pick(0, 1);
        repeat (pick(1, 4)) at_clock(0);
        at_clock(clock);
        rst_n = 0;
        #(pick(10, 240));
        @(posedge clk) #(pick(5, 95));
        rst_n = 1;
        repeat (4) begin
            at_clock(pick(0, LAST));
            code = pick(0, 1023);
        end
        calibrate = 0;
        repeat (2) next_frame();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        load_references();
        #1 take_ratio();

        // reset from power-up
        rst_n = 1'b0;
        trim = 9'd261;
        #300 rst_n = 1'b1;

        every_code(261);
        every_code(0);
        every_code(511);

        $display("calibration cycles in both CHOP and ORDER states");
        for (int i = 0; i < calibration_word.size(); i++)
            for (int state = 0; state < 4; state++)
                calibration(calibration_word[i], calibration_code[i], state[0], state[1]);

        $display("calibration cycles with a live code other than the held one");
        for (int i = 0; i < calibration_word.size(); i++)
            for (int state = 0; state < 4; state++) begin
                int live;
                live = calibration_code[i] + (pick(0, 1) ? pick(1, 32) : -pick(1, 32));
                shifted_calibration(calibration_word[i], calibration_code[i], live, state[0], state[1]);
            end

        $display("TRIM changed in every clock of a frame");
        for (int calibrating = 0; calibrating < 2; calibrating++)
            for (int clock = 0; clock <= LAST; clock++)
                trim_change(clock, clock % 2 ? 261 : 300, clock % 2 ? 300 : 261, calibrating);

        $display("CALIBRATE, CHOP and ORDER moved in random clocks");
        settle(calibration_word[0]);
        for (int i = 0; i < 200; i++) begin
            at_clock(pick(0, LAST));
            case (pick(0, 3))
                0: calibrate = !calibrate;
                1: chop = !chop;
                2: order = !order;
                default: code = calibration_code[0] + pick(0, 40);
            endcase
        end
        calibrate = 0;

        $display("RST_N pulled low in every clock of a frame");
        for (int calibrating = 0; calibrating < 2; calibrating++)
            for (int clock = 0; clock <= LAST; clock++)
                reset_in(clock, calibrating);

        $display("random inputs");
        for (int i = 0; i < 600; i++) begin
            at_clock(pick(0, LAST));
            case (pick(0, 9))
                0: calibrate = !calibrate;
                1: chop = !chop;
                2: order = !order;
                3: if (pick(0, 7) == 0) trim = pick(0, 1) ? 300 : 261;
                4: if (pick(0, 15) == 0) begin
                    rst_n = 0;
                    @(posedge clk) #(pick(5, 95));
                    rst_n = 1;
                end
                default: code = pick(0, 1023);
            endcase
        end
        calibrate = 0;
        repeat (4) next_frame();

        $display("frames = %0d", frames);
        $display("converted_frames = %0d", converted);
        $display("blank_frames = %0d", blank);
        $display("compares = %0d", compares);
        $display("judged_compares = %0d", judged_compares);
        $display("decisions_high = %0d", decisions_high);
        $display("ties = %0d", ties);
        $display("live_code_compares = %0d", live_compares);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
