// Relaxation DAC logic
`timescale 1ns / 1ps

module redac_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic [8:0] trim,
    input  logic       calibrate,
    input  logic       chop,
    input  logic       order,
    input  logic       comparator,
    output logic       drive_enable,
    output logic       drive_data,
    output logic       connect,
    output logic       reset,
    output wire        hold,
    output wire        narrow,
    output logic       swap,
    output logic       strobe,
    output logic       compare_enable,
    output logic       decision,
    output logic       done,
    output logic       ready
);

    localparam int FRACTION = 16;
    localparam int WIDTH = 10 + FRACTION;
    localparam int LAST = 19;
    localparam int ROWS = 15;

    typedef enum logic [1:0] {NORMAL, FIRST, SECOND} mode_t;

    logic [4:0] count;
    logic [8:0] trim_used;
    logic [3:0] step;
    logic building, valid;

    // W14 to W0, in build order: row 0 holds W14 and row 14 holds W0
    logic [WIDTH-1:0] row [ROWS];

    logic [WIDTH-1:0] residue;
    logic [15:0] sar_digits, drive_digits;
    logic withhold, stale;
    logic track, opened, narrowed;
    mode_t sar_mode, drive_mode;
    logic order_used;

    wire frame_end = count == LAST;
    wire converting = count < 5'd16;
    wire output_frame = drive_mode != SECOND;
    wire compare_frame = drive_mode == SECOND;

    // A new word, or a table lost to reset, starts the build again from W15.
    wire rebuild = trim != trim_used || !(valid || building);
    wire fresh = valid && !rebuild;

    // READY follows TRIM without a clock, so it is low in the very clock in which TRIM moves.
    assign ready = valid && trim == trim_used;

    // W15 = 512 - 3w/8
    function automatic logic [WIDTH-1:0] top_weight(input logic [8:0] word);
        return (WIDTH'(512) << FRACTION) - (WIDTH'(3 * word) << (FRACTION - 3));
    endfunction

    // next weight down: W(i-1) = W(i) q with q = (4096 + 3w) / 8192
    wire [12:0] ratio = 13'd4096 + 13'(3 * trim_used);
    wire [WIDTH+12:0] product = row[ROWS-1] * ratio;
    wire [WIDTH-1:0] lower = WIDTH'(product >> 13);

    // weight of the digit decided in this clock, W15 first
    // The select holds at W0 from the last digit to the frame edge, so the subtractor's operands stay still
    // while no digit is decided.
    wire [3:0] select = count[3:0] | {4{count[4]}};
    wire [WIDTH-1:0] entry [16];
    assign entry[0] = top_weight(trim_used);
    for (genvar i = 1; i < 16; i++) begin : entries
        assign entry[i] = row[i - 1];
    end

    // The table is read through an AND-OR on a one-hot select, so only two select lines move in a clock.
    // Synthesis keeps these lines, since folding COUNT into the mux gives every table bit a fast select.
    (* keep *) wire [15:0] pick;
    logic [WIDTH-1:0] compared;
    for (genvar i = 0; i < 16; i++) begin : picks
        assign pick[i] = select == 4'(i);
    end
    always_comb begin
        compared = '0;
        for (int i = 0; i < 16; i++)
            compared |= entry[i] & {WIDTH{pick[i]}};
    end

    // one subtractor both compares and forms the next residue
    wire [WIDTH:0] difference = {1'b0, residue} - {1'b0, compared};
    wire take = converting && !stale && !difference[WIDTH] && !(withhold && count == 5'd0);

    // clock gates
    // Each enable is latched while CLK is low, so a gated clock never carries a shortened pulse.
    // The table and the build state take clocks only while the table is built, the converter only
    // when it loads or keeps a digit, and the frame registers only at the frame edge.
    logic build_open, convert_open, frame_open;
    always_latch begin
        if (!clk) begin
            build_open = rebuild || building;
            convert_open = frame_end || take;
            frame_open = frame_end;
        end
    end
    wire build_clock = clk & build_open;
    wire convert_clock = clk & convert_open;
    wire frame_clock = clk & frame_open;

    // build state
    // BUILDING and VALID change only in clocks in which the build clock runs.
    always_ff @(posedge build_clock or negedge rst_n) begin
        if (!rst_n) begin
            building <= 1'b0;
            valid <= 1'b0;
        end else if (rebuild) begin
            building <= 1'b1;
            valid <= 1'b0;
        end else if (building && step == 4'd0) begin
            building <= 1'b0;
            valid <= 1'b1;
        end
    end

    always_ff @(posedge build_clock or negedge rst_n) begin
        if (!rst_n) begin
            trim_used <= '0;
            step <= '0;
        end else if (rebuild) begin
            trim_used <= trim;
            step <= 4'(ROWS - 1);
        end else begin
            step <= step - 4'd1;
        end
    end

    // The table is a shift register: W15 enters at a rebuild and each step shifts in the next weight down.
    always_ff @(posedge build_clock) begin
        row[ROWS-1] <= rebuild ? top_weight(trim) : lower;
        for (int i = 0; i < ROWS - 1; i++)
            row[i] <= row[i + 1];
    end

    // frame counter and the registers that change mid-frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'(LAST);
            reset <= 1'b1;
            stale <= 1'b1;
        end else begin
            count <= frame_end ? 5'd0 : count + 5'd1;
            reset <= frame_end;

            // A frame that meets a rebuild before its last digit is given up.
            if (frame_end)
                stale <= !fresh;
            else if (converting && rebuild)
                stale <= 1'b1;
        end
    end

    // converter, one digit a clock from W15 down to W0
    always_ff @(posedge convert_clock or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            sar_digits <= '0;
        end else if (frame_end) begin
            // load D = code (1 - 2^-9) + W0/2
            residue <= (WIDTH'(code) << FRACTION) - (WIDTH'(code) << (FRACTION - 9)) + (row[ROWS-1] >> 1);
            sar_digits <= '0;
        end else begin
            residue <= difference[WIDTH-1:0];
            sar_digits[4'd15 - count[3:0]] <= 1'b1;
        end
    end

    // frame edge: hand the digits to the driver, register a compare and choose the next frame's form
    always_ff @(posedge frame_clock or negedge rst_n) begin
        if (!rst_n) begin
            drive_digits <= '0;
            drive_mode <= NORMAL;
            sar_mode <= NORMAL;
            withhold <= 1'b0;
            order_used <= 1'b0;
            swap <= 1'b0;
            decision <= 1'b0;
            done <= 1'b0;
        end else begin
            // A frame converted without a valid table of the present word is driven at VREFL,
            // and it ends a calibration cycle without a compare.
            if (stale) begin
                drive_digits <= '0;
                drive_mode <= NORMAL;
            end else begin
                drive_digits <= sar_digits;
                drive_mode <= sar_mode;
            end
            swap <= chop;
            done <= compare_frame;
            if (compare_frame)
                decision <= comparator ^ swap;

            if (sar_mode == FIRST && !stale && fresh) begin
                sar_mode <= SECOND;
                withhold <= order_used;
            end else if (calibrate && fresh) begin
                sar_mode <= FIRST;
                order_used <= order;
                withhold <= !order;
            end else begin
                sar_mode <= NORMAL;
                withhold <= 1'b0;
            end
        end
    end

    // hold tracking in output frames, from the rising edge that opens the end switch to the next frame
    // Tracking starts with the end switch's opening, so the follower recovers from the hold capacitor's
    // charge, and the buffer ends its slew, well before the hold opens.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            track <= 1'b0;
        else if (count == 5'd16)
            track <= output_frame;
        else if (frame_end)
            track <= 1'b0;
    end

    // The inputs of each OR come from registers on opposite clock edges, so they never move together
    // and HOLD and NARROW carry no glitch.
    assign hold = !track || opened;
    assign narrow = !track || narrowed;

    // analog controls, launched on the falling edge for the next clock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drive_enable <= 1'b0;
            drive_data <= 1'b0;
            connect <= 1'b0;
            opened <= 1'b0;
            narrowed <= 1'b0;
            strobe <= 1'b0;
            compare_enable <= 1'b0;
        end else begin
            drive_enable <= count < 5'd17 || frame_end;
            drive_data <= count < 5'd16 ? drive_digits[count[3:0]] : count == 5'd16 ? drive_digits[15] : 1'b0;
            connect <= count < 5'd16;
            strobe <= frame_end && compare_frame;

            // The hold opens at the falling edge in clock 19. The wide hold switch opens a clock
            // earlier, so the held sample is taken through the narrow path alone and carries less
            // of the follower's noise.
            opened <= frame_end;
            narrowed <= count == 5'd18 || frame_end;

            // The preamplifier turns on and off while RCN is held in reset, so its kick settles out
            // and the hold tracks again before a held level is used.
            if (count == 5'd0)
                compare_enable <= drive_mode != NORMAL;
        end
    end

endmodule
