// Notfa converter model: the real-number comparator bank driving the RTL latches and encoder.
`timescale 1ns / 1ps

module notfa_model (
    input  real  vin,
    input  real  vrp,
    input  real  vrn,
    input  logic en,
    input  logic clk,
    output logic b2, b1, b0
);

    logic t1, t2, t3, t4, t5, t6, t7;

    notfa_core_model core (
        .vin(vin), .vrp(vrp), .vrn(vrn), .en(en),
        .t1(t1), .t2(t2), .t3(t3), .t4(t4), .t5(t5), .t6(t6), .t7(t7)
    );

    notfa_logic logic_path (
        .clk(clk),
        .t1(t1), .t2(t2), .t3(t3), .t4(t4), .t5(t5), .t6(t6), .t7(t7),
        .b2(b2), .b1(b1), .b0(b0)
    );

endmodule
