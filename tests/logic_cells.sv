`timescale 1ns / 1ps

module logic_cells;

    logic clk = 1'b0;
    logic [7:1] t = '0;
    logic [2:0] rtl_code, cell_code;
    int vectors = 0;
    int mismatches = 0;

    notfa_logic rtl (
        .clk(clk),
        .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .b2(rtl_code[2]), .b1(rtl_code[1]), .b0(rtl_code[0])
    );

    notfa_cells cells (
        .clk(clk),
        .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .b2(cell_code[2]), .b1(cell_code[1]), .b0(cell_code[0])
    );

    // EVERY INPUT
    // The input is inverted 1 ns after the falling edge, so that a latch that does not hold
    // shows up as a mismatch.
    initial begin
        for (int value = 0; value < 128; value++) begin
            #2 t = 7'(value);
            #2 clk = 1'b1;
            #5 clk = 1'b0;
            #1 t = ~7'(value);
            #2;
            vectors++;
            if (rtl_code !== cell_code || $isunknown(rtl_code) || $isunknown(cell_code)) begin
                mismatches++;
                $display("t7..t1 %b: rtl %b, cells %b", 7'(value), rtl_code, cell_code);
            end
        end
        $display("vectors = %0d", vectors);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
