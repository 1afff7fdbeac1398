// Self-checking bench of the conversion control

`timescale 1ns / 1ps

module fractia_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam int  ROWS_RUN = 18;

    logic        clk;
    logic        rst_n = 1'b0;
    logic        comp = 1'b0;
    logic [15:0] sel;
    logic        rst, samp, hold, track, ramp_go, valid;
    logic [7:0]  code;
    logic [3:0]  row;

    int failures = 0;
    int checks = 0;

    fractia_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .code(code), .row(row), .valid(valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Reference model of one row, cycle by cycle
    typedef struct packed {
        logic selected;
        logic rst;
        logic samp;
        logic hold;
        logic track;
        logic ramp_go;
    } phase_t;

    function automatic phase_t reference_phase(int cycle);
        phase_t p;
        p.selected = cycle <= 224;
        p.rst      = (cycle < 6) || (cycle >= 212 && cycle < 218);
        p.samp     = cycle < 210;
        p.hold     = cycle >= 211;
        p.track    = cycle >= 200 && cycle < 224;
        p.ramp_go  = cycle >= 226 && cycle < 482;
        return p;
    endfunction

    // Comparator stimulus of each row: crossing at (count + fraction) cycles after RAMP_GO
    // A negative count means the comparator turned before RAMP_GO, 256 that it never turns.
    int   plan_count [ROWS_RUN];
    real  plan_fraction [ROWS_RUN];
    int   expect_code [ROWS_RUN];

    initial begin
        for (int r = 0; r < ROWS_RUN; r++) begin
            plan_fraction[r] = 0.03 + 0.94 * r / (ROWS_RUN - 1);
            case (r)
                0: plan_count[r] = 144;
                1: plan_count[r] = 256;
                2: plan_count[r] = -1;
                3: plan_count[r] = 0;
                4: plan_count[r] = 255;
                5: plan_count[r] = 254;
                6: plan_count[r] = 1;
                7: plan_count[r] = 127;
                8: plan_count[r] = 128;
                default: plan_count[r] = (37 * r + 11) % 256;
            endcase
            if (plan_count[r] < 0)        expect_code[r] = 0;
            else if (plan_count[r] > 255) expect_code[r] = 255;
            else                          expect_code[r] = plan_count[r];
        end
    end

    task automatic check(string what, logic got, logic want, int row_number, int cycle);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL row %0d cycle %0d: %s is %b, expected %b", row_number, cycle, what, got, want);
        end
    endtask

    // Drive the comparator for each row
    initial begin : stimulus
        int r;
        @(posedge rst_n);
        for (r = 0; r < ROWS_RUN; r++) begin
            @(posedge ramp_go);
            comp = 1'b0;
            if (plan_count[r] < 0) begin
                comp = 1'b1;
            end else if (plan_count[r] < 256) begin
                #((plan_count[r] + plan_fraction[r]) * PERIOD);
                comp = 1'b1;
            end
            @(negedge ramp_go);
            #(3 * PERIOD);
            if (plan_count[r + 1 < ROWS_RUN ? r + 1 : r] >= 0) comp = 1'b0;
        end
    end

    // Reset, wake-up wait and row checks
    initial begin : row_checks
        int cycle, r, wake_edges;
        phase_t want;

        #(3.3 * PERIOD);
        if (sel !== '0 || valid !== 1'b0 || code !== '0 || ramp_go !== 1'b0 || samp !== 1'b1)
            begin failures++; $display("FAIL reset state"); end
        rst_n = 1'b1;

        // Two synchroniser edges in reset, then 48 wait cycles with row 0 held in reset
        for (wake_edges = 1; wake_edges <= 2 + 48; wake_edges++) begin
            @(posedge clk);
            #1;
            checks++;
            if (wake_edges <= 2) begin
                if (sel !== '0 || rst !== 1'b0 || samp !== 1'b1 || hold !== 1'b0 || track !== 1'b0) begin
                    failures++;
                    $display("FAIL reset state at edge %0d after release", wake_edges);
                end
            end else if (wake_edges < 2 + 48) begin
                if (sel !== 16'd1 || rst !== 1'b1 || samp !== 1'b1 || hold !== 1'b0 || track !== 1'b0
                    || ramp_go !== 1'b0 || valid !== 1'b0) begin
                    failures++;
                    $display("FAIL wake-up state at edge %0d after release", wake_edges);
                end
            end
        end

        // Row 0 selected at this edge; each row's publish edge is the next row's cycle 0
        for (r = 0; r < ROWS_RUN; r++) begin
            for (cycle = 0; cycle < 484; cycle++) begin
                if (cycle > 0) begin
                    @(posedge clk);
                    #1;
                    check("valid", valid, 1'b0, r, cycle);
                end
                want = reference_phase(cycle);
                check("sel[row]", sel[r % 16], want.selected, r, cycle);
                check("other sel", |(sel & ~(16'd1 << (r % 16))), 1'b0, r, cycle);
                check("rst", rst, want.rst, r, cycle);
                check("samp", samp, want.samp, r, cycle);
                check("hold", hold, want.hold, r, cycle);
                check("track", track, want.track, r, cycle);
                check("ramp_go", ramp_go, want.ramp_go, r, cycle);
            end
            @(posedge clk);
            #1;
            checks++;
            if (valid !== 1'b1 || code !== 8'(expect_code[r]) || row !== 4'(r % 16)) begin
                failures++;
                $display("FAIL row %0d: valid %b code %0d row %0d, expected code %0d (crossing %0d + %0.2f)",
                         r, valid, code, row, expect_code[r], plan_count[r], plan_fraction[r]);
            end else begin
                $display("row %0d: code %0d as expected (crossing %0d + %0.2f cycles)",
                         r, code, plan_count[r], plan_fraction[r]);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
