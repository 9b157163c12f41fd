`timescale 1ns / 1ps

module window_logic_reset;

    localparam int Cycles = 300;
    localparam int SamplesPerCycle = 100;  // every 100 ps

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic cal = 1'b0;
    logic [3:0] sp;
    logic [15:0] q;
    logic [3:0] w;
    logic over, cal_done, short_n;
    logic [15:1] sel_n;
    logic [95:0] trim_n;
    int seed = 1729;
    int dump;
    string path;

    notfa_window_logic dut (
        .clk(clk), .rstn(rstn), .cal(cal), .sp(sp), .q(q),
        .w(w), .over(over), .cal_done(cal_done), .short_n(short_n), .sel_n(sel_n), .trim_n(trim_n)
    );

    // CLOCK
    // 100 MHz, low for the first 5 ns after power-up
    always #5 clk = ~clk;

    // INPUTS
    // rstn is low for the first three rising edges. cal rises twice, held past the end of the
    // search once and falling before it once. The latch outputs are arbitrary patterns, as
    // bubbles and power-down give. Each input changes in the middle of a clock phase.
    initial begin
        sp = 4'($random(seed));
        q = 16'($random(seed));
        #2.5;
        forever begin
            #5 q = 16'($random(seed));
        end
    end

    initial begin
        #27.5 rstn = 1'b1;
        #100 cal = 1'b1;
        #400 cal = 1'b0;
        #200 cal = 1'b1;
        #100 cal = 1'b0;
    end

    always @(negedge clk) begin
        #2.5 if ($random(seed) % 4 == 0) sp = 4'($random(seed));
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
            $fdisplay(dump, "%t %b %b %b %b %b %b %b", $realtime, clk, w, over, cal_done, short_n, sel_n, trim_n);
            #0.1;
        end
        $fdisplay(dump, "end %0d", Cycles * SamplesPerCycle);
        $fclose(dump);
        $finish;
    end

endmodule
