// Switching activity of the controller over one window

`timescale 1ns / 1ps

module fractia_ctrl_power_tb;

    localparam real PERIOD = 100.0;
    localparam real RELEASE = 200.0;
    localparam int  ROW_CYCLES = 484;
    localparam int  CONVERT_START = 226;
    localparam int  CONVERT_END = 482;

    // Row 0 starts on the 50th rising edge after release: two synchroniser edges and the 48-cycle wait
    localparam int  ROW_START_EDGE = 50;

    // The wake-up wait window of benches/ctrl_power.sp
    localparam real WAIT_FROM = 450.0;
    localparam real WAIT_TO = 2450.0;

    localparam real SKEW = 0.001;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        comp = 1'b0;
    logic [4:0]  dark = 5'd0;
    logic [15:0] sel;
    logic        rst, samp, hold, track, ramp_go, dark_on, dark_reset, valid;
    logic [7:0]  code;
    logic [3:0]  row;

    int    turn_code = 128;
    string dump = "activity.vcd";
    string window = "row";
    real   from_ns, to_ns;
    real   go_rise = -1.0, go_fall = -1.0;

    fractia_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .dark(dark),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .dark_on(dark_on), .dark_reset(dark_reset),
        .code(code), .row(row), .valid(valid)
    );

    // Clock edges at 50 ns and every half period after, as in the transient decks
    always #(PERIOD / 2) clk = ~clk;

    // Release reset, then turn the comparator at the chosen code
    initial begin
        #RELEASE rst_n = 1'b1;
        @(posedge ramp_go);
        #((turn_code + 0.37) * PERIOD) comp = 1'b1;
        @(negedge ramp_go);
        #(3 * PERIOD) comp = 1'b0;
    end

    // Note row 0's conversion edges
    initial begin
        @(posedge ramp_go) go_rise = $realtime;
        @(negedge ramp_go) go_fall = $realtime;
    end

    // Dump the window only, from 1 ps before its first clock edge to 1 ps before the edge after its last,
    // so that OpenSTA counts the first edge and not the closing one
    initial begin
        void'($value$plusargs("code=%d", turn_code));
        void'($value$plusargs("vcd=%s", dump));
        void'($value$plusargs("window=%s", window));
        if (window == "wait") begin
            from_ns = WAIT_FROM;
            to_ns = WAIT_TO;
        end else if (window == "row") begin
            from_ns = RELEASE + PERIOD / 2 + (ROW_START_EDGE - 1) * PERIOD;
            to_ns = from_ns + ROW_CYCLES * PERIOD;
        end else begin
            $display("power_tb: FAIL unknown window %s", window);
            $fatal(1);
        end
        $display("power_tb: %s window %.1f to %.1f ns", window, from_ns, to_ns);

        #(from_ns - SKEW);
        $dumpfile(dump);
        $dumpvars(2, dut);
        #(to_ns - from_ns);
        if (window == "row") check_row();
        $display("power_tb: PASS");
        $finish;
    end

    // Check that the window is row 0 and that its conversion latched the comparator's code
    task automatic check_row();
        if (go_rise != from_ns + CONVERT_START * PERIOD || go_fall != from_ns + CONVERT_END * PERIOD) begin
            $display("power_tb: FAIL RAMP_GO at %.1f to %.1f ns, not cycles %0d to %0d of the window",
                     go_rise, go_fall, CONVERT_START, CONVERT_END);
            $fatal(1);
        end
        if (dut.code_latched !== turn_code[7:0]) begin
            $display("power_tb: FAIL row 0 latched code %0d where the comparator turned at %0d",
                     dut.code_latched, turn_code);
            $fatal(1);
        end
        $display("power_tb: row 0 code %0d", dut.code_latched);
    endtask

endmodule
