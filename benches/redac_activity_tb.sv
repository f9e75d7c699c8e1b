// Switching activity of the relaxation DAC logic converting a code sequence
`timescale 1ns / 1ps

module redac_activity_tb;

    localparam real FIRST_EDGE = 50;
    localparam real RELEASE = 120;
    localparam real START = 150;
    localparam real FRAME = 2000;
    localparam real SETUP = 500;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [9:0] code = 10'd0;
    logic [8:0] trim = 9'd0;
    logic calibrate = 1'b0;
    logic chop = 1'b0;
    logic order = 1'b0;
    logic comparator = 1'b0;
    wire drive_enable, drive_data, connect, reset, hold, narrow, swap, strobe, compare_enable, decision, done, ready;

    int codes[$];
    int first, last, word;

    redac_logic dut (.*);

    initial begin
        #FIRST_EDGE;
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    // read the sequence: one code a frame
    initial begin
        string path;
        int handle, value;
        if (!$value$plusargs("codes=%s", path) || !$value$plusargs("word=%d", word)
                || !$value$plusargs("first=%d", first) || !$value$plusargs("last=%d", last))
            $fatal(1, "give +codes=PATH +word=W +first=FRAME +last=FRAME");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the codes '%s'", path);
        while ($fscanf(handle, "%d\n", value) == 1)
            codes.push_back(value);
        $fclose(handle);
        if (codes.size() == 0 || first < 0 || last <= first || last > codes.size())
            $fatal(1, "the codes '%s' do not cover frames %0d to %0d", path, first, last);
        trim = word;
    end

    // release the reset and set each code ahead of the edge that samples it
    initial #RELEASE rst_n = 1'b1;

    initial begin
        #1;
        for (int i = 0; i < codes.size(); i++) begin
            if (START + i * FRAME - SETUP > $realtime)
                #(START + i * FRAME - SETUP - $realtime);
            code = codes[i];
        end
    end

    // dump the window and stop
    initial begin
        #2;
        #(START + first * FRAME - $realtime);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #((last - first) * FRAME + 0.001);
        if (ready !== 1'b1)
            $fatal(1, "READY is low in the window");
        $display("activity window: frames %0d to %0d", first, last);
        $finish;
    end

endmodule
