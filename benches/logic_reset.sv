`timescale 1ns / 1ps

module logic_reset;

    localparam int Cycles = 200;
    localparam int SamplesPerCycle = 100;  // every 100 ps

    logic clk = 1'b0;
    logic [7:1] t;
    logic b2, b1, b0;
    int seed = 1729;
    int dump;
    string path;

    notfa_logic dut (
        .clk(clk),
        .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .b2(b2), .b1(b1), .b0(b0)
    );

    // CLOCK
    // 100 MHz, low for the first 5 ns after power-up
    always #5 clk = ~clk;

    // INPUTS
    // Half the codes are thermometers and half arbitrary, since a bubble can reach the latches.
    // They change in the middle of each clock phase.
    function automatic logic [7:1] next_input();
        int level;
        if ($random(seed) & 1) begin
            level = {$random(seed)} % 8;
            return 7'((1 << level) - 1);
        end
        return 7'($random(seed));
    endfunction

    initial begin
        t = next_input();
        #2.5;
        forever begin
            #5 t = next_input();
        end
    end

    // SAMPLES
    // Sampled 50 ps off the 100 ps grid, so that no sample falls on a clock edge.
    initial begin
        $timeformat(-12, 0, "", 0);
        if (!$value$plusargs("dump=%s", path)) begin
            $fatal(1, "no +dump= file given");
        end
        dump = $fopen(path, "w");
        if (dump == 0) begin
            $fatal(1, "cannot write %s", path);
        end

        #0.05;
        repeat (Cycles * SamplesPerCycle) begin
            $fdisplay(dump, "%t %b %b %b %b", $realtime, clk, b2, b1, b0);
            #0.1;
        end
        $fdisplay(dump, "end %0d", Cycles * SamplesPerCycle);
        $fclose(dump);
        $finish;
    end

endmodule
