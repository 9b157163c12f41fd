// Latches and encoder with b0 left undriven.
module notfa_logic (
    input  logic clk,
    input  logic t1, t2, t3, t4, t5, t6, t7,
    output wire  b2, b1, b0
);

    logic [7:1] q;

    always_latch begin
        if (clk) q = {t7, t6, t5, t4, t3, t2, t1};
    end

    assign b1 = q[2] & ~q[4] | q[6];
    assign b2 = q[4];

endmodule
