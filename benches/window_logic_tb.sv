`timescale 1ns / 1ps

module window_logic_tb;

    localparam real Vrn = 0.3;
    localparam real Lsb = 0.6 / 32.0;
    localparam real Step = 1.5e-3;            // trim step in volts
    localparam real Offset = 0.040;           // largest untrimmed offset
    localparam real TrimSettle = 30.0;        // ns from a trim or short change to t
    localparam real SelectSettle = 7.0;       // ns from a select change to t
    localparam real InputSettle = 2.0;        // ns from a move of vinw to t
    localparam int CalCycles = 30;
    localparam int Patterns = 300;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic cal = 1'b0;
    logic [3:0] sp = 4'd8;
    logic [15:0] q = '1;
    logic [3:0] w;
    logic over, cal_done, short_n;
    logic [15:1] sel_n;
    logic [95:0] trim_n;

    notfa_window_logic dut (
        .clk(clk), .rstn(rstn), .cal(cal), .sp(sp), .q(q),
        .w(w), .over(over), .cal_done(cal_done), .short_n(short_n), .sel_n(sel_n), .trim_n(trim_n)
    );

    int checks = 0;
    int failures = 0;
    int cal_cycles = 0;
    int unsigned seed = 32'd1729;

    // CHECKS
    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t %s", $time, what);
        end
    endfunction

    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return real'(seed) / 4294967296.0;
    endfunction

    // CLOCK
    // Rises at 1 ns and falls at 6 ns in each 10 ns period.
    initial begin
        #1;
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    // BANK
    // Comparator j trips where vinw passes its tap plus its offset and its trim. Trims, the short
    // and the selects reach the comparators late, as the bank settles, so that a decision read too
    // early or a conversion taken at the edge that moves the selects reads the old state.
    real vinw = 0.0;
    real vinw_seen = 0.0;
    real offset [16];
    logic enw = 1'b1;
    logic forcing = 1'b0;
    logic [15:0] forced = '0;
    logic [95:0] trim_seen = '1;
    logic short_seen = 1'b1;
    logic [15:1] sel_seen = '1;
    logic [15:0] t;

    always @(trim_n) trim_seen <= #(TrimSettle) trim_n;
    always @(short_n) short_seen <= #(TrimSettle) short_n;
    always @(sel_n) sel_seen <= #(SelectSettle) sel_n;
    always @(vinw) vinw_seen <= #(InputSettle) vinw;

    function automatic int tap_of(int j, logic [15:1] selects_n);
        if (j == 0) return 16;
        return selects_n[j] ? j : j + 16;
    endfunction

    function automatic real tap(int m);
        return Vrn + m * Lsb;
    endfunction

    function automatic real trim_shift(logic [5:0] code_n);
        logic [5:0] code;
        code = ~code_n;
        return (code[5] ? -1.0 : 1.0) * real'(code[4:0]) * Step;
    endfunction

    always_comb begin : comparators
        real level;
        for (int j = 0; j < 16; j++) begin
            level = tap(tap_of(j, sel_seen));
            t[j] = (short_seen ? vinw_seen : level) > level + offset[j] + trim_shift(trim_seen[6*j +: 6]);
        end
        if (!enw) t = '1;
        if (forcing) t = forced;
    end

    // LATCHES
    always @(clk or t) begin
        if (clk) q <= #0.2 t;
    end

    // STEPS
    // Pins move 8 ns into a period, vinw at its rising edge, and a conversion is read just
    // before the next rising edge.
    task automatic pins_step();
        @(posedge clk);
        #7;
    endtask

    task automatic expect_count(int count, string what);
        logic [3:0] code;
        code = count > 15 ? 4'd15 : 4'(count);
        check(w == code && over == (count == 16),
              $sformatf("%s: w %0d over %0d where count %0d", what, w, over, count));
    endtask

    // Holds vinw for two conversions and judges the second.
    task automatic convert(real level, int count, string what);
        @(posedge clk);
        vinw = level;
        @(posedge clk);
        #9;
        expect_count(count, what);
    endtask

    function automatic int ideal_count(real level, int point);
        int count = 0;
        for (int k = 1; k <= 16; k++) begin
            if (level > tap(point + k)) count++;
        end
        return count;
    endfunction

    task automatic expect_cleared(string what);
        check(trim_n == '1, $sformatf("%s: trims not cleared", what));
        check(!cal_done, $sformatf("%s: cal_done high", what));
        check(short_n, $sformatf("%s: input short on", what));
    endtask

    task automatic expect_selects(int point, string what);
        logic [15:1] selects_n;
        for (int j = 1; j < 16; j++) selects_n[j] = !(j <= point);
        check(sel_n == selects_n, $sformatf("%s: sel_n %b at sp %0d", what, sel_n, point));
    endtask

    // CALIBRATION
    task automatic calibrate(string what);
        int cycles = 0;
        pins_step();
        cal = 1'b1;
        while (!cal_done && cycles < CalCycles + 10) begin
            @(posedge clk);
            cycles++;
            #0.5;
            if (!cal_done) check(!short_n, $sformatf("%s: input short off at cycle %0d", what, cycles));
        end
        check(cal_done && cycles <= CalCycles, $sformatf("%s: cal_done after %0d cycles", what, cycles));
        check(short_n, $sformatf("%s: input short on after the search", what));
        if (cycles > cal_cycles) cal_cycles = cycles;

        for (int j = 0; j < 16; j++) begin
            automatic real residual = offset[j] + trim_shift(trim_n[6*j +: 6]);
            check(residual <= Step + 1e-9 && residual >= -Step - 1e-9,
                  $sformatf("%s: W%0d residual %.2f mV from %.2f mV", what, j, 1e3 * residual, 1e3 * offset[j]));
        end

        repeat (3) @(posedge clk);
        check(cal_done, $sformatf("%s: cal_done fell with cal high", what));
        pins_step();
        cal = 1'b0;
        @(posedge clk);
        #0.5;
        check(!cal_done, $sformatf("%s: cal_done still high after cal fell", what));
    endtask

    task automatic draw_offsets();
        for (int j = 0; j < 16; j++) offset[j] = (2.0 * uniform() - 1.0) * Offset;
    endtask

    // RUN
    initial begin
        logic [95:0] trims;
        logic [15:0] pattern;
        real level;
        int point;

        // RESET
        for (int j = 0; j < 16; j++) offset[j] = 0.0;
        repeat (3) @(posedge clk);
        #1;
        expect_cleared("power-up reset");
        pins_step();
        rstn = 1'b1;

        // OFFSETS AT THE ENDS AND ON THE STEPS
        offset = '{0.040, -0.040, 0.0399, -0.0399, 0.0, 0.0001, -0.0001, 4.5e-3,
                   -4.5e-3, 1.5e-3, -1.5e-3, 0.0231, -0.0177, 0.0015001, -0.0030001, 0.75e-3};
        calibrate("calibration at the ends");

        // RANDOM OFFSETS
        for (int run = 0; run < 3; run++) begin
            draw_offsets();
            pins_step();
            sp = 4'(5 * run);
            calibrate($sformatf("calibration %0d at sp %0d", run, sp));
        end

        // RESET AFTER A CALIBRATION
        check(trim_n != '1, "trims of a calibration read as zero");
        pins_step();
        rstn = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        expect_cleared("reset after a calibration");
        pins_step();
        rstn = 1'b1;

        // RESET IN THE SEARCH
        draw_offsets();
        pins_step();
        cal = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        check(!short_n && trim_n != '1, "search under way before the reset");
        pins_step();
        rstn = 1'b0;
        pins_step();
        cal = 1'b0;
        @(posedge clk);
        #1;
        expect_cleared("reset in the search");
        repeat (30) @(posedge clk);
        #1;
        expect_cleared("after the reset in the search");
        pins_step();
        rstn = 1'b1;
        repeat (30) @(posedge clk);
        #1;
        expect_cleared("reset released with cal low");

        // CALIBRATED
        draw_offsets();
        pins_step();
        sp = 4'd8;
        calibrate("calibration at sp 8");
        trims = trim_n;

        // ROTATION AND COUNT
        // Every code centre of the window, the over level and a level below it, at every set
        // point, with vinw far beyond each end for the counter's saturation.
        for (int point = 0; point < 16; point++) begin
            pins_step();
            sp = 4'(point);
            @(posedge clk);
            #1;
            expect_selects(point, "rotation");
            for (int k = 0; k <= 16; k++) begin
                convert(tap(point + k) + 0.5 * Lsb, k, $sformatf("sp %0d code centre %0d", point, k));
            end
            convert(1.2, 16, $sformatf("sp %0d vinw at 1.2 V", point));
            convert(0.0, 0, $sformatf("sp %0d vinw at 0 V", point));
        end

        // SET POINT CHANGES
        // vinw held, sp up by one every two cycles and then from 15 to 0 at once. The conversion
        // at the edge that takes a new sp is not judged, the next one is.
        for (int held = 0; held < 3; held++) begin
            level = tap(6 + 10 * held) + 0.5 * Lsb;
            @(posedge clk);
            vinw = level;
            for (int step = 0; step <= 16; step++) begin
                point = step < 16 ? step : 0;
                pins_step();
                sp = 4'(point);
                @(posedge clk);
                @(posedge clk);
                #9;
                expect_count(ideal_count(level, point),
                             $sformatf("vinw %.4f V held, sp to %0d", level, point));
            end
        end

        // POWER-DOWN
        // With enw low every t is high. The trims hold, and the conversions after enw rises are
        // right without a new calibration.
        pins_step();
        sp = 4'd8;
        convert(tap(8 + 5) + 0.5 * Lsb, 5, "before power-down");
        pins_step();
        enw = 1'b0;
        @(posedge clk);
        vinw = tap(8 + 11) + 0.5 * Lsb;
        for (int k = 0; k < 20; k++) begin
            @(posedge clk);
            #9;
            expect_count(16, $sformatf("power-down, conversion %0d", k + 2));
        end
        check(trim_n == trims, "trims moved in power-down");
        pins_step();
        enw = 1'b1;
        convert(tap(8 + 11) + 0.5 * Lsb, 11, "after power-down");
        convert(tap(8 + 2) + 0.5 * Lsb, 2, "after power-down, moved");
        check(trim_n == trims, "trims moved in conversion");

        // COUNTER
        // Patterns that no trimmed bank gives, with bubbles, and every count from 0 to 16.
        forcing = 1'b1;
        for (int k = 0; k < Patterns + 17; k++) begin
            if (k <= 16) pattern = 16'((32'h1 << k) - 1);
            else pattern = 16'($rtoi(uniform() * 65536.0));
            @(posedge clk);
            forced = pattern;
            @(posedge clk);
            #9;
            expect_count($countones(pattern), $sformatf("pattern %b", pattern));
        end
        forcing = 1'b0;

        $display("cal_cycles = %0d", cal_cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
