// Reset test of the conversion control

`timescale 1ns / 1ps

module fractia_ctrl_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        comp;
    logic [4:0]  dark;
    logic [15:0] sel;
    logic        rst, samp, hold, track, ramp_go, dark_on, dark_reset, valid;
    logic [7:0]  code;
    logic [3:0]  row;

    int unknown = 0;

    fractia_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .dark(dark),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .dark_on(dark_on), .dark_reset(dark_reset),
        .code(code), .row(row), .valid(valid)
    );

    // Count unknown output bits
    function automatic int count_unknown();
        logic [38:0] outputs;
        int n = 0;
        outputs = {sel, rst, samp, hold, track, ramp_go, dark_on, dark_reset, valid, code, row};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
        return n;
    endfunction

    initial begin
        // Start with the clock, comparator and dark code unknown, as on a rail that has just come up
        clk = 1'bx;
        comp = 1'bx;
        dark = 5'bx;
        rst_n = 1'b0;
        #5;
        unknown += count_unknown();
        $display("after reset asserted: %0d unknown outputs", count_unknown());

        // Clock in reset, then release and run into row 0
        clk = 1'b0;
        comp = 1'b0;
        dark = 5'd19;
        repeat (4) begin #50 clk = 1'b1; #50 clk = 1'b0; end
        unknown += count_unknown();
        rst_n = 1'b1;
        repeat (300) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            unknown += count_unknown();
        end
        $display("after 300 cycles from release: sel %h samp %b hold %b track %b dark_reset %b",
                 sel, samp, hold, track, dark_reset);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
