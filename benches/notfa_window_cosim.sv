// The window logic with its ports in d_cosim's order, for ngspice through vlnggen.
//
// vlnggen's shim takes ports of 32 bits at most, and Verilator lists the ports of a module by
// their C type (8, 16, 32, 64 bits or wider) before their order. So the inputs form one vector of
// 23 bits and the outputs four words of 29 or 30 bits, all of one type. d_cosim gives the first
// node of each list to the top bit of the first word, so each word is filled from its top bit in
// the order of the lists in spice/notfa_window_logic.spice.
module notfa_window_cosim (
    input  logic [22:0] pins,     // clk rstn cal sp3..sp0 q0..q15
    output logic [29:0] word0,    // w3..w0 over cal_done short_n sel_n1..sel_n15 trim_n0..trim_n7
    output logic [29:0] word1,    // trim_n8..trim_n37
    output logic [28:0] word2,    // trim_n38..trim_n66
    output logic [28:0] word3     // trim_n67..trim_n95
);

    logic [15:0] q;
    logic [3:0] w;
    logic over, cal_done, short_n;
    logic [15:1] sel_n;
    logic [95:0] trim_n;
    logic [117:0] stream;

    for (genvar k = 0; k < 16; k++) begin : latch_bits
        assign q[k] = pins[15 - k];
    end

    notfa_window_logic logic_block (
        .clk(pins[22]), .rstn(pins[21]), .cal(pins[20]), .sp(pins[19:16]), .q(q),
        .w(w), .over(over), .cal_done(cal_done), .short_n(short_n), .sel_n(sel_n), .trim_n(trim_n)
    );

    // OUTPUT ORDER
    assign stream[117:114] = w;
    assign stream[113] = over;
    assign stream[112] = cal_done;
    assign stream[111] = short_n;
    for (genvar j = 1; j <= 15; j++) begin : select_bits
        assign stream[111 - j] = sel_n[j];
    end
    for (genvar k = 0; k < 96; k++) begin : trim_bits
        assign stream[95 - k] = trim_n[k];
    end

    assign {word0, word1, word2, word3} = stream;

endmodule
