// Latches whose enable never rises, so that every output stays unknown.
module notfa_logic (
    input  logic clk,
    input  logic t1, t2, t3, t4, t5, t6, t7,
    output logic b2, b1, b0
);

    logic [7:1] q;
    logic enable = 1'b0;

    always_latch begin
        if (clk && enable) q = {t7, t6, t5, t4, t3, t2, t1};
    end

    assign b0 = q[1];
    assign b1 = q[2];
    assign b2 = q[4];

endmodule
