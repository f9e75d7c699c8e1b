// Model levels at three codes
`timescale 1ns / 1ps

module levels_tb;
    logic clk = 0, rst_n = 0, calibrate = 0, chop = 0, order = 0;
    logic [9:0] code = 0;
    logic [8:0] trim;
    wire decision, done, ready;
    int codes[3] = '{0, 512, 1023};
    real sampled;

    redac_model model (.*);

    always #50 clk = ~clk;

    // wait for the edge that ends a frame
    task frame_end();
        do @(posedge clk); while (model.logic_core.count != 19);
    endtask

    initial begin
        if (!$value$plusargs("word=%d", trim))
            $fatal(1, "no +word=N given");
        #120 rst_n = 1;
        wait (ready);
        foreach (codes[k]) begin
            frame_end();
            #10 code = codes[k];
            frame_end();
            sampled = $realtime;
            repeat (2) @(posedge model.hold);
            #1 $display("code = %0d vout = %.7f latency_frames = %.4f", code, model.vout, ($realtime - 1 - sampled) / 2000.0);
        end
        $finish;
    end
endmodule
