// Self-checking bench of the conversion control

`timescale 1ns / 1ps

module fractia_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam int  ROWS_RUN = 35;
    localparam int  DARK_CODES = 32;

    logic        clk;
    logic        rst_n = 1'b0;
    logic        comp = 1'b0;
    logic [4:0]  dark = 5'd0;
    logic [15:0] sel;
    logic        rst, samp, hold, track, ramp_go, dark_on, dark_reset, valid;
    logic [7:0]  code;
    logic [3:0]  row;

    int failures = 0;
    int checks = 0;

    fractia_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .dark(dark),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .dark_on(dark_on), .dark_reset(dark_reset),
        .code(code), .row(row), .valid(valid)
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
        logic dark_reset;
    } phase_t;

    function automatic phase_t reference_phase(int cycle);
        phase_t p;
        p.selected = cycle <= 224;
        p.rst      = (cycle < 6) || (cycle >= 212 && cycle < 218);
        p.samp     = cycle < 210;
        p.hold     = cycle >= 211;
        p.track    = cycle >= 200 && cycle < 224;
        p.ramp_go  = cycle >= 226 && cycle < 482;
        p.dark_reset = cycle < 5;
        return p;
    endfunction

    // Dark on-cycles of one code
    // An accumulator starts at half of the 204-cycle signal interval, adds
    // the nearest count each cycle and wraps past 204 in every on-cycle.
    function automatic logic [483:0] reference_dark(int dark_code);
        logic [483:0] on = '0;
        int count = (198 * dark_code + 16) / 32;
        int total = 102;
        for (int cycle = 6; cycle < 210; cycle++) begin
            total += count;
            if (total >= 204) begin
                total -= 204;
                on[cycle] = 1'b1;
            end
        end
        return on;
    endfunction

    // Comparator stimulus of each row: crossing at (count + fraction) cycles after RAMP_GO
    // A negative count means the comparator turned before RAMP_GO, 256 that it never turns.
    int   plan_count [ROWS_RUN];
    real  plan_fraction [ROWS_RUN];
    int   expect_code [ROWS_RUN];

    // DARK of each row, every code once in the first 32 rows, and the cycle
    // at which DARK is moved to another code inside the row
    int   row_dark [ROWS_RUN];
    int   dark_change [ROWS_RUN];

    initial begin
        for (int r = 0; r < ROWS_RUN; r++) begin
            row_dark[r] = (13 * r + 7) % DARK_CODES;
            dark_change[r] = 1 + (53 * r) % 482;
        end
    end

    initial begin
        for (int r = 0; r < ROWS_RUN; r++) begin
            plan_fraction[r] = 0.03 + 0.94 * (r % 18) / 17;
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

    // Compare the reference model with the phase table's dark on-cycles
    // Each line of the table is a code, its count and one character a
    // cycle from 6 to 209, 1 where the unit is on.
    task automatic check_dark_table();
        string path = "tests/cases/dark_on_cycles.txt";
        string line;
        int handle, code_read, count_read, read;
        int codes_seen = 0;
        logic [203:0] pattern;
        logic [483:0] want;

        void'($value$plusargs("dark_table=%s", path));
        handle = $fopen(path, "r");
        if (handle == 0) begin
            failures++;
            $display("FAIL cannot open the dark table %s", path);
            return;
        end
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            read = $sscanf(line, "%d %d %b", code_read, count_read, pattern);
            checks++;
            if (read != 3 || code_read != codes_seen) begin
                failures++;
                $display("FAIL dark table line for code %0d unreadable: %s", codes_seen, line);
                break;
            end
            want = reference_dark(code_read);
            if ($countones(want) != count_read) begin
                failures++;
                $display("FAIL dark code %0d: model has %0d on-cycles, the table %0d",
                         code_read, $countones(want), count_read);
            end
            for (int cycle = 6; cycle < 210; cycle++)
                if (want[cycle] !== pattern[209 - cycle]) begin
                    failures++;
                    $display("FAIL dark code %0d cycle %0d: model %b, table %b",
                             code_read, cycle, want[cycle], pattern[209 - cycle]);
                end
            codes_seen++;
        end
        $fclose(handle);
        checks++;
        if (codes_seen != DARK_CODES) begin
            failures++;
            $display("FAIL dark table %s gives %0d codes, expected %0d", path, codes_seen, DARK_CODES);
        end else begin
            $display("dark table: the model matches all %0d codes", codes_seen);
        end
    endtask

    // Check one row's dark on-cycles: count, interval and spread
    task automatic check_dark_row(int r, logic [483:0] seen);
        int count = 0, first_gap = -1, last = -1, gap_low = 484, gap_high = 0;
        int want_count = int'($floor(198.0 * row_dark[r] / 32.0 + 0.5));
        checks++;
        for (int cycle = 0; cycle < 484; cycle++) begin
            if (!seen[cycle]) continue;
            count++;
            if (cycle < 6 || cycle > 209) begin
                failures++;
                $display("FAIL row %0d dark code %0d: on in cycle %0d, outside 6 to 209", r, row_dark[r], cycle);
            end
            if (last >= 0) begin
                if (first_gap < 0) first_gap = cycle - last;
                if (cycle - last < gap_low) gap_low = cycle - last;
                if (cycle - last > gap_high) gap_high = cycle - last;
            end
            last = cycle;
        end
        if (count != want_count) begin
            failures++;
            $display("FAIL row %0d dark code %0d: %0d on-cycles, expected %0d", r, row_dark[r], count, want_count);
        end else if (count > 1 && gap_high - gap_low > 1) begin
            failures++;
            $display("FAIL row %0d dark code %0d: gaps from %0d to %0d cycles", r, row_dark[r], gap_low, gap_high);
        end else begin
            $display("row %0d: dark code %0d, %0d on-cycles, gaps %0d to %0d, DARK moved in cycle %0d",
                     r, row_dark[r], count, count > 1 ? gap_low : 0, count > 1 ? gap_high : 0, dark_change[r]);
        end
    endtask

    // Reset, wake-up wait and row checks
    initial begin : row_checks
        int cycle, r, wake_edges;
        phase_t want;
        logic [483:0] dark_want, dark_seen;

        check_dark_table();

        #(3.3 * PERIOD);
        if (sel !== '0 || valid !== 1'b0 || code !== '0 || ramp_go !== 1'b0 || samp !== 1'b1
            || dark_on !== 1'b0 || dark_reset !== 1'b0)
            begin failures++; $display("FAIL reset state"); end
        dark = 5'(row_dark[0]);
        rst_n = 1'b1;

        // Two synchroniser edges in reset, then 48 wait cycles with row 0 held in reset
        for (wake_edges = 1; wake_edges <= 2 + 48; wake_edges++) begin
            @(posedge clk);
            #1;
            checks++;
            if (wake_edges <= 2) begin
                if (sel !== '0 || rst !== 1'b0 || samp !== 1'b1 || hold !== 1'b0 || track !== 1'b0
                    || dark_on !== 1'b0 || dark_reset !== 1'b0) begin
                    failures++;
                    $display("FAIL reset state at edge %0d after release", wake_edges);
                end
            end else if (wake_edges < 2 + 48) begin
                if (sel !== 16'd1 || rst !== 1'b1 || samp !== 1'b1 || hold !== 1'b0 || track !== 1'b0
                    || ramp_go !== 1'b0 || valid !== 1'b0 || dark_on !== 1'b0 || dark_reset !== 1'b1) begin
                    failures++;
                    $display("FAIL wake-up state at edge %0d after release", wake_edges);
                end
            end
        end

        // Row 0 selected at this edge; each row's publish edge is the next row's cycle 0
        // DARK moves to another code inside each row and to the next row's
        // code one cycle before that row starts
        for (r = 0; r < ROWS_RUN; r++) begin
            dark_want = reference_dark(row_dark[r]);
            dark_seen = '0;
            for (cycle = 0; cycle < 484; cycle++) begin
                if (cycle > 0) begin
                    @(posedge clk);
                    #1;
                    check("valid", valid, 1'b0, r, cycle);
                end
                if (cycle == dark_change[r]) dark = ~5'(row_dark[r]);
                if (cycle == 483 && r + 1 < ROWS_RUN) dark = 5'(row_dark[r + 1]);
                dark_seen[cycle] = dark_on;
                check("dark_on", dark_on, dark_want[cycle], r, cycle);
                want = reference_phase(cycle);
                check("sel[row]", sel[r % 16], want.selected, r, cycle);
                check("other sel", |(sel & ~(16'd1 << (r % 16))), 1'b0, r, cycle);
                check("rst", rst, want.rst, r, cycle);
                check("samp", samp, want.samp, r, cycle);
                check("hold", hold, want.hold, r, cycle);
                check("track", track, want.track, r, cycle);
                check("ramp_go", ramp_go, want.ramp_go, r, cycle);
                check("dark_reset", dark_reset, want.dark_reset, r, cycle);
            end
            check_dark_row(r, dark_seen);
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
