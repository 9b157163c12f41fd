// Set point, selects, trim search and ones counter of the Notfa window converter.
module notfa_window_logic (
    input  logic clk, rstn, cal,
    input  logic [3:0] sp,
    input  logic [15:0] q,
    output logic [3:0] w,
    output logic over, cal_done,
    output logic short_n,
    output logic [15:1] sel_n,
    output logic [95:0] trim_n
);

    localparam int Comparators = 16;
    localparam int Wait = 4;                     // cycles from a trim change to its decision
    localparam int Decisions = 6;                // sign, then five magnitude bits
    localparam int Last = Wait * Decisions - 1;  // step count at the last decision

    logic [3:0] setpoint;
    logic gated_clk, enable;
    logic searching;
    logic [4:0] step;
    logic [5:0] trim [Comparators];  // active low, as the bank's inverters take them

    // SET POINT
    always_ff @(posedge clk) begin
        setpoint <= sp;
    end

    for (genvar j = 1; j < Comparators; j++) begin : selects
        assign sel_n[j] = !(j <= setpoint);
    end

    // CLOCK GATE
    // Runs in reset, from cal rising to the end of the search, and once more when cal falls to
    // clear cal_done. cal and rstn reach the enable straight from the pins, which change while
    // clk is low, so the edge that takes them is already gated through.
    assign enable = !rstn || searching || (cal != cal_done);

    notfa_window_clock_gate gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

    // SEARCH
    // Decision d comes at step Wait*d + Wait-1, Wait edges after the trims last changed. Decision
    // 0 sets each sign from q at trim zero and tries magnitude bit 4. Each later decision rules on
    // the bit tried and tries the next one down. A bit is kept while q still reads as it did at
    // trim zero. Stored active low, the sign bit equals that first reading, so the bit's new value
    // q ^ sign is low, and the bit on, where q has not changed.
    logic start, clear, decide;
    logic [5:0] rule, try, load;

    assign start = !searching && cal && !cal_done;
    assign clear = !rstn || start;
    assign decide = searching && step[1:0] == 2'(Wait - 1);

    for (genvar b = 0; b < 6; b++) begin : bit_controls
        assign rule[b] = decide && int'(step[4:2]) == 5 - b;
        assign try[b] = decide && int'(step[4:2]) == 4 - b;
        assign load[b] = clear || rule[b] || try[b];
    end

    always_ff @(posedge gated_clk) begin
        for (int j = 0; j < Comparators; j++) begin
            if (load[5]) trim[j][5] <= clear || (rule[5] && q[j]);
            for (int b = 0; b < 5; b++) begin
                if (load[b]) trim[j][b] <= clear || (rule[b] && (q[j] ^ trim[j][5]));
            end
        end
    end

    always_ff @(posedge gated_clk) begin
        if (!rstn) begin
            searching <= 1'b0;
            cal_done  <= 1'b0;
            step      <= '0;
        end else if (start) begin
            searching <= 1'b1;
            step      <= '0;
        end else if (searching) begin
            step <= step + 5'd1;
            if (step == 5'(Last)) begin
                searching <= 1'b0;
                cal_done  <= 1'b1;
            end
        end else if (!cal) begin
            cal_done <= 1'b0;
        end
    end

    assign short_n = !searching;

    for (genvar j = 0; j < Comparators; j++) begin : trims
        assign trim_n[6*j +: 6] = trim[j];
    end

    // ONES COUNTER
    notfa_window_ones_counter counter (.q(q), .w(w), .over(over));

endmodule

// Count of the comparators that read above their taps, saturated at 15, with over at 16.
module notfa_window_ones_counter (
    input  logic [15:0] q,
    output logic [3:0] w,
    output logic over
);

    // A tree of sums from pairs to the sixteen keeps the path from q to w short.
    logic [1:0] pairs [8];
    logic [2:0] fours [4];
    logic [3:0] eights [2];
    logic [4:0] count;

    for (genvar k = 0; k < 8; k++) begin : pair_sums
        assign pairs[k] = 2'(q[2*k]) + 2'(q[2*k + 1]);
    end
    for (genvar k = 0; k < 4; k++) begin : four_sums
        assign fours[k] = 3'(pairs[2*k]) + 3'(pairs[2*k + 1]);
    end
    for (genvar k = 0; k < 2; k++) begin : eight_sums
        assign eights[k] = 4'(fours[2*k]) + 4'(fours[2*k + 1]);
    end
    assign count = 5'(eights[0]) + 5'(eights[1]);

    assign over = count[4];
    assign w = count[3:0] | {4{count[4]}};

endmodule

// Behavioural model of sky130_fd_sc_hd__dlclkp_1 with the kit's pin names, for the simulators.
// Synthesis takes it as a black box and puts the kit cell in its place (scripts/window_synth.tcl).
module notfa_window_clock_gate (
    input  logic CLK, GATE,
    output logic GCLK
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;

endmodule
