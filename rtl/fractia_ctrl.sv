// Fractia conversion control

module fractia_ctrl #(
    parameter int WAKE_CYCLES = 48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic [4:0]  dark,
    output logic [15:0] sel,
    output logic        rst,
    output logic        samp,
    output logic        hold,
    output logic        track,
    output logic        ramp_go,
    output logic        dark_on,
    output logic        dark_reset,
    output logic [7:0]  code,
    output logic [3:0]  row,
    output logic        valid
);

    // Row phases, in cycles from the start of a row
    // Both resets last 6 cycles, so the column settles for 6 cycles after
    // the second one before track opens. The light integrated in that time
    // is subtracted by the reference sample, and the earlier first release
    // keeps the net integration at 198 cycles.
    localparam int ROW_CYCLES      = 484;
    localparam int INTEGRATE_START = 6;
    localparam int TRACK_START     = 200;
    localparam int SAMPLE_START    = 210;
    localparam int REFERENCE_START = 212;
    localparam int RESET2_END      = 218;
    localparam int RELEASE_START   = 224;
    localparam int CONVERT_START   = 226;
    localparam int CONVERT_END     = 482;
    localparam int LAST_CYCLE      = ROW_CYCLES - 1;

    // Dark-current compensation
    // The unit is steered into dkr only in the signal interval, from the
    // first reset's release to the signal sample, and dkr is reset in the
    // first cycles of the row while the pixel is still held in reset.
    localparam int DARK_RESET_END  = 5;
    localparam int DARK_CODES      = 32;
    localparam int DARK_WINDOW     = SAMPLE_START - INTEGRATE_START;
    localparam int DARK_NET_CYCLES = DARK_WINDOW - (RELEASE_START - RESET2_END);

    // Two clock edges of the comparator synchroniser
    localparam int SYNC_LATENCY = 2;

    logic [1:0] reset_sync;
    logic       reset;
    logic [5:0] wait_count;
    logic       waiting;
    logic [8:0] cycle;
    logic [3:0] row_index;
    logic [4:0] dark_code;
    logic [8:0] dark_total;
    logic [1:0] comp_sync;
    logic       comp_seen;
    logic [8:0] count;
    logic [7:0] code_latched;
    logic       done;

    // Release reset on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset = !reset_sync[1];

    // Synchronise the comparator
    always_ff @(posedge clk or posedge reset) begin
        if (reset) comp_sync <= 2'b00;
        else       comp_sync <= {comp_sync[0], comp};
    end

    assign comp_seen = comp_sync[1];

    // Wake-up wait, then row and cycle counters
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            wait_count <= '0;
            waiting    <= 1'b1;
            cycle      <= '0;
            row_index  <= '0;
        end else if (waiting) begin
            if (wait_count == 6'(WAKE_CYCLES - 1)) waiting <= 1'b0;
            wait_count <= wait_count + 6'd1;
        end else if (cycle == 9'(LAST_CYCLE)) begin
            cycle     <= '0;
            row_index <= row_index + 4'd1;
        end else begin
            cycle <= cycle + 9'd1;
        end
    end

    // Count and latch
    // A held level below the ramp at RAMP_GO is seen within the first
    // SYNC_LATENCY cycles and gives 0. No edge by the last cycle gives 255.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            count        <= '0;
            code_latched <= '0;
            done         <= 1'b0;
        end else if (waiting || cycle < 9'(CONVERT_START)) begin
            count        <= '0;
            code_latched <= '0;
            done         <= 1'b0;
        end else begin
            count <= count + 9'd1;
            if (!done && comp_seen) begin
                done <= 1'b1;
                if (count < 9'(SYNC_LATENCY)) code_latched <= 8'd0;
                else                          code_latched <= 8'(count - 9'(SYNC_LATENCY));
            end
        end
    end

    // Publish code, row and strobe at the end of the row
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            code  <= '0;
            row   <= '0;
            valid <= 1'b0;
        end else if (!waiting && cycle == 9'(LAST_CYCLE)) begin
            code  <= done ? code_latched : 8'd255;
            row   <= row_index;
            valid <= 1'b1;
        end else begin
            valid <= 1'b0;
        end
    end

    // Phase outputs, registered so that no decode glitch reaches a switch
    logic [15:0] sel_next;
    logic        rst_next, samp_next, hold_next, track_next, ramp_go_next;
    logic        dark_on_next, dark_reset_next;
    logic [8:0]  next_cycle;
    logic        next_waiting;
    logic        row_start;
    logic [7:0]  dark_count;
    logic [8:0]  dark_sum;
    logic [8:0]  dark_total_next;

    always_comb begin
        next_waiting = waiting && !(wait_count == 6'(WAKE_CYCLES - 1));
        if (waiting)                          next_cycle = '0;
        else if (cycle == 9'(LAST_CYCLE))     next_cycle = '0;
        else                                  next_cycle = cycle + 9'd1;
        row_start = !next_waiting && next_cycle == 9'd0;

        sel_next        = '0;
        rst_next        = 1'b0;
        samp_next       = 1'b1;
        hold_next       = 1'b0;
        track_next      = 1'b0;
        ramp_go_next    = 1'b0;
        dark_on_next    = 1'b0;
        dark_reset_next = 1'b0;

        // Spread the row's on-cycles over the signal interval
        // The accumulator starts half full and adds the count each cycle,
        // and the unit is on in every cycle where it passes the window.
        dark_count      = 8'((13'(DARK_NET_CYCLES) * 13'(dark_code) + 13'(DARK_CODES / 2)) / 13'(DARK_CODES));
        dark_sum        = dark_total + 9'(dark_count);
        dark_total_next = 9'(DARK_WINDOW / 2);

        // Hold row 0 in reset through the wait, so that the column has
        // settled at its reset level before the row starts and its step
        // does not reach VOUT in the wake-up window.
        if (next_waiting) begin
            sel_next[0]     = 1'b1;
            rst_next        = 1'b1;
            dark_reset_next = 1'b1;
        end else begin
            if (next_cycle < 9'(RELEASE_START + 1))
                sel_next[(waiting || cycle != 9'(LAST_CYCLE)) ? row_index : row_index + 4'd1] = 1'b1;
            rst_next = (next_cycle < 9'(INTEGRATE_START))
                    || (next_cycle >= 9'(REFERENCE_START) && next_cycle < 9'(RESET2_END));
            samp_next       = next_cycle < 9'(SAMPLE_START);
            hold_next       = next_cycle >= 9'(SAMPLE_START + 1);
            track_next      = next_cycle >= 9'(TRACK_START) && next_cycle < 9'(RELEASE_START);
            ramp_go_next    = next_cycle >= 9'(CONVERT_START) && next_cycle < 9'(CONVERT_END);
            dark_reset_next = next_cycle < 9'(DARK_RESET_END);
            if (next_cycle >= 9'(INTEGRATE_START) && next_cycle < 9'(SAMPLE_START)) begin
                dark_on_next    = dark_sum >= 9'(DARK_WINDOW);
                dark_total_next = dark_on_next ? dark_sum - 9'(DARK_WINDOW) : dark_sum;
            end
        end
    end

    // Take the row's dark code at the edge that starts its cycle 0
    // DARK is a static setting on VDDD and is not synchronised. It must
    // not change near a row's first edge, which could give that row a mix
    // of old and new bits.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            dark_code  <= '0;
            dark_total <= 9'(DARK_WINDOW / 2);
        end else begin
            if (row_start) dark_code <= dark;
            dark_total <= dark_total_next;
        end
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sel        <= '0;
            rst        <= 1'b0;
            samp       <= 1'b1;
            hold       <= 1'b0;
            track      <= 1'b0;
            ramp_go    <= 1'b0;
            dark_on    <= 1'b0;
            dark_reset <= 1'b0;
        end else begin
            sel        <= sel_next;
            rst        <= rst_next;
            samp       <= samp_next;
            hold       <= hold_next;
            track      <= track_next;
            ramp_go    <= ramp_go_next;
            dark_on    <= dark_on_next;
            dark_reset <= dark_reset_next;
        end
    end

endmodule
