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
    output logic       hold,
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

    typedef enum logic [1:0] {NORMAL, FIRST, SECOND} mode_t;

    logic [4:0] count;
    logic [WIDTH-1:0] weight [16];
    logic [8:0] trim_sampled, trim_used;
    logic [3:0] build_index;
    logic building;

    logic [WIDTH-1:0] residue;
    logic [15:0] sar_digits, drive_digits;
    logic withhold;
    mode_t sar_mode, drive_mode;
    logic order_used;

    wire frame_end = count == LAST;
    wire output_frame = drive_mode != SECOND;
    wire compare_frame = drive_mode == SECOND;

    // weight table: W15 = 512 - 3w/8, then W(i-1) = W(i) q with q = (4096 + 3w) / 8192
    wire [12:0] ratio = 13'd4096 + 13'(3 * trim_used);
    wire [WIDTH+12:0] product = weight[build_index + 4'd1] * ratio;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_sampled <= '0;
            trim_used <= '0;
            build_index <= 4'd15;
            building <= 1'b1;
            ready <= 1'b0;
        end else begin
            trim_sampled <= trim;
            if (trim_sampled != trim_used) begin
                trim_used <= trim_sampled;
                build_index <= 4'd15;
                building <= 1'b1;
                ready <= 1'b0;
            end else if (building) begin
                if (build_index == 4'd0) begin
                    building <= 1'b0;
                    ready <= 1'b1;
                end else begin
                    build_index <= build_index - 4'd1;
                end
            end
        end
    end

    // table registers load only while the table is built
    always_ff @(posedge clk) begin
        if (building && trim_sampled == trim_used) begin
            if (build_index == 4'd15)
                weight[15] <= (WIDTH'(512) << FRACTION) - (WIDTH'(3 * trim_used) << (FRACTION - 3));
            else
                weight[build_index] <= WIDTH'(product >> 13);
        end
    end

    // frame counter and converter, one digit a clock from W15 down to W0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'(LAST);
            residue <= '0;
            sar_digits <= '0;
            drive_digits <= '0;
            withhold <= 1'b0;
            sar_mode <= NORMAL;
            drive_mode <= NORMAL;
            order_used <= 1'b0;
            swap <= 1'b0;
            decision <= 1'b0;
            done <= 1'b0;
            reset <= 1'b1;
        end else begin
            count <= frame_end ? 5'd0 : count + 5'd1;
            reset <= frame_end;

            if (frame_end) begin
                drive_digits <= sar_digits;
                drive_mode <= sar_mode;
                swap <= chop;
                done <= compare_frame;
                if (compare_frame)
                    decision <= comparator ^ swap;

                // load D = code (1 - 2^-9) + W0/2
                residue <= (WIDTH'(code) << FRACTION) - (WIDTH'(code) << (FRACTION - 9)) + (weight[0] >> 1);
                sar_digits <= '0;
                if (sar_mode == FIRST) begin
                    sar_mode <= SECOND;
                    withhold <= order_used;
                end else if (calibrate) begin
                    sar_mode <= FIRST;
                    order_used <= order;
                    withhold <= !order;
                end else begin
                    sar_mode <= NORMAL;
                    withhold <= 1'b0;
                end
            end else if (count < 5'd16) begin
                if (residue >= weight[4'd15 - count[3:0]] && !(withhold && count == 5'd0)) begin
                    residue <= residue - weight[4'd15 - count[3:0]];
                    sar_digits[4'd15 - count[3:0]] <= 1'b1;
                end
            end
        end
    end

    // analog controls, launched on the falling edge for the next clock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drive_enable <= 1'b0;
            drive_data <= 1'b0;
            connect <= 1'b0;
            hold <= 1'b1;
            strobe <= 1'b0;
            compare_enable <= 1'b0;
        end else begin
            drive_enable <= count < 5'd17 || frame_end;
            drive_data <= count < 5'd16 ? drive_digits[count[3:0]] : count == 5'd16 ? drive_digits[15] : 1'b0;
            connect <= count < 5'd16;
            strobe <= frame_end && compare_frame;

            // Tracking starts half a clock after the end switch opens, so the hold capacitor
            // never loads FOL while the last digit still charges RCN.
            if (count == 5'd17)
                hold <= !output_frame;
            else if (frame_end)
                hold <= 1'b1;

            // The preamplifier turns on and off while RCN is held in reset, so its kick settles out
            // and the hold tracks again before a held level is used.
            if (count == 5'd0)
                compare_enable <= drive_mode != NORMAL;
        end
    end

endmodule
