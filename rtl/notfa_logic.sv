// Latches and thermometer-to-binary encoder of the Notfa converter.
module notfa_logic (
    input  logic clk,
    input  logic t1, t2, t3, t4, t5, t6, t7,
    output logic b2, b1, b0
);

    logic [7:1] q;
    logic [6:1] h;

    // LATCHES
    // Transparent while clk is high, holding from its falling edge, as the comparators settle
    // during the high phase.
    always_latch begin
        if (clk) q = {t7, t6, t5, t4, t3, t2, t1};
    end

    // ONE-HOT
    assign h = q[6:1] & ~q[7:2];

    // ENCODER
    // q7 stands for code 7.
    assign b0 = h[1] | h[3] | h[5] | q[7];
    assign b1 = h[2] | h[3] | h[6] | q[7];
    assign b2 = h[4] | h[5] | h[6] | q[7];

endmodule
