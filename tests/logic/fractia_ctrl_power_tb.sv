// Switching activity of the controller over one row

`timescale 1ns / 1ps

module fractia_ctrl_power_tb;

    localparam real PERIOD = 100.0;
    localparam int  GUARD_CYCLES = 4000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        comp = 1'b0;
    logic [15:0] sel;
    logic        rst, samp, hold, track, ramp_go, valid;
    logic [7:0]  code;
    logic [3:0]  row;

    int    turn_code = 128;
    string dump = "activity.vcd";

    fractia_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .code(code), .row(row), .valid(valid)
    );

    // Clock edges at 50 ns and every half period after, as in the transient decks
    always #(PERIOD / 2) clk = ~clk;

    // Dump the controller's nets and the pins of its cells
    initial begin
        void'($value$plusargs("code=%d", turn_code));
        void'($value$plusargs("vcd=%s", dump));
        $dumpfile(dump);
        $dumpvars(2, dut);
    end

    // Release reset, then turn the comparator at the chosen code in rows 0 and 1
    initial begin
        #200 rst_n = 1'b1;
        repeat (2) begin
            @(posedge ramp_go);
            #((turn_code + 0.37) * PERIOD) comp = 1'b1;
            @(negedge ramp_go);
            #(3 * PERIOD) comp = 1'b0;
        end
    end

    // Report each row's code and stop two cycles after row 1
    initial begin
        repeat (2) begin
            @(posedge valid);
            #1 $display("power_tb: row %0d code %0d at %0t ps", row, code, $time);
        end
        repeat (2) @(posedge clk);
        $finish;
    end

    // Stop a run whose rows never end
    initial begin
        #(GUARD_CYCLES * PERIOD);
        $display("power_tb: FAIL no second VALID within %0d cycles", GUARD_CYCLES);
        $fatal(1);
    end

endmodule
