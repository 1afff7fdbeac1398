// Fractia control for ngspice d_cosim

// vlnggen reorders separate ports, so the control is wrapped with exactly
// one input vector and one output vector. The d_cosim shim tests output
// bits with a 32-bit shift, so the one-hot row select leaves as an index
// and an enable, which the bench's wrapper decodes, to keep 25 outputs.
module fractia_cosim (
    input  wire [7:0]  din,
    output wire [24:0] dout
);

    // Inputs: clock, active-low reset, comparator, dark code
    wire       clk   = din[0];
    wire       rst_n = din[1];
    wire       comp  = din[2];
    wire [4:0] dark  = din[7:3];

    wire [15:0] sel;
    wire        rst, samp, hold, track, ramp_go, dark_on, dark_reset, valid;
    wire [7:0]  code;
    wire [3:0]  row;

    fractia_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .comp(comp), .dark(dark),
        .sel(sel), .rst(rst), .samp(samp), .hold(hold), .track(track),
        .ramp_go(ramp_go), .dark_on(dark_on), .dark_reset(dark_reset),
        .code(code), .row(row), .valid(valid)
    );

    // Encode the one-hot select
    reg [3:0] sel_index;
    integer i;
    always @* begin
        sel_index = 4'd0;
        for (i = 0; i < 16; i = i + 1)
            if (sel[i]) sel_index = i[3:0];
    end

    // Outputs, bit 0 first
    assign dout = {dark_reset, dark_on, valid, row, code, ramp_go, track, hold, samp, rst, |sel, sel_index};

endmodule
