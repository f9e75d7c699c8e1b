// Reset test of the relaxation DAC logic
`timescale 1ns / 1ps

module redac_reset_tb;

    localparam int OUTPUTS = 12;

    logic clk = 1'b0;
    logic rst_n;
    logic [9:0] code = 10'd0;
    logic [8:0] trim = 9'd0;
    logic calibrate = 1'b0;
    logic chop = 1'b0;
    logic order = 1'b0;
    logic comparator = 1'b0;
    logic drive_enable, drive_data, connect, reset, hold, narrow, swap, strobe, compare_enable, decision, done, ready;

    int unknown[OUTPUTS];
    int wrong[OUTPUTS];
    int checks = 0;
    int unknown_outputs, reset_value_errors;

    // what every output holds while RST_N is low, in the order of check
    localparam logic [OUTPUTS-1:0] RESET_VALUES = 12'b1000_0001_1000;

    redac_logic dut (.*);

    always #50 clk = !clk;

    function automatic string name_of(int index);
        case (index)
            0: return "drive_enable";
            1: return "drive_data";
            2: return "connect";
            3: return "reset";
            4: return "hold";
            5: return "swap";
            6: return "strobe";
            7: return "compare_enable";
            8: return "decision";
            9: return "done";
            10: return "ready";
            11: return "narrow";
            default: return "";
        endcase
    endfunction

    // check every output for x and z
    task automatic check(string when);
        logic [OUTPUTS-1:0] value;
        value = {narrow, ready, done, decision, compare_enable, strobe, swap, hold, reset, connect, drive_data, drive_enable};
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(value[i])) begin
                if (unknown[i] == 0)
                    $display("FAIL %0t: %s is %b %s", $time, name_of(i), value[i], when);
                unknown[i]++;
            end else if (rst_n === 1'b0 && value[i] !== RESET_VALUES[i]) begin
                if (wrong[i] == 0)
                    $display("FAIL %0t: %s is %b %s, not its reset value %b", $time, name_of(i), value[i], when,
                             RESET_VALUES[i]);
                wrong[i]++;
            end
    endtask

    // run a number of clocks, checking on both edges
    task automatic run(int clocks, string when);
        repeat (clocks) begin
            @(posedge clk) #1 check(when);
            @(negedge clk) #1 check(when);
        end
    endtask

    initial begin
        // Registers start unknown, as they do at power-up, and RST_N falls from unknown at time zero.
        $timeformat(-9, 1, " ns", 10);
        rst_n = 1'b0;
        #1 check("with RST_N low from power-up");
        trim = 9'd261;
        code = 10'd700;
        run(3, "with RST_N low from power-up");

        // release between edges and run three frames
        #20 rst_n = 1'b1;
        $display("reset released at %0t", $realtime);
        run(60, "after the first reset");

        // calibrate, then reset inside the compare frame
        calibrate = 1'b1;
        chop = 1'b1;
        run(50, "in a calibration");
        #17 rst_n = 1'b0;
        #1 check("as RST_N falls in a calibration");
        #30 rst_n = 1'b1;
        calibrate = 1'b0;
        run(60, "after a reset in a calibration");

        // reset while the table is built for a new word
        trim = 9'd511;
        run(5, "after a change of TRIM");
        #33 rst_n = 1'b0;
        #1 check("as RST_N falls while the table is built");
        run(2, "with RST_N low while the table is built");
        #12 rst_n = 1'b1;
        run(60, "after a reset while the table is built");

        unknown_outputs = 0;
        reset_value_errors = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i] > 0)
                unknown_outputs++;
            if (wrong[i] > 0)
                reset_value_errors++;
        end
        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_value_errors = %0d", reset_value_errors);
        $finish;
    end

endmodule
