// Testbench of the Notfa converter model at 100 MS/s, with held input levels or a sine.
`timescale 1ns / 1ps

module notfa_model_tb;

    localparam real Period = 10.0;      // ns
    localparam real Rise = 1.05;        // clock edges at mid-swing, as in the decks
    localparam real Fall = 6.05;
    localparam real Edge = 0.1;         // input move
    localparam real Step = 0.01;        // input update

    real  vin, vrp, vrn;
    logic clk = 0;
    logic en = 1;
    logic b2, b1, b0;
    real  levels [$];
    real  sampled;
    bit   sine;
    int   cycles, record, conversions;

    notfa_model dut (.*);

    // STIMULUS
    // Levels are held from a rising edge and move over 100 ps, as in the transfer deck. The sine
    // runs freely at cycles in a record of conversions, full scale between the references.
    function automatic real sine_at(real time_ns);
        return (vrp + vrn) / 2.0 + (vrp - vrn) / 2.0
               * $sin(2.0 * 3.14159265358979 * cycles * time_ns / (record * Period));
    endfunction

    initial begin
        string path;
        string line;
        int file;
        real level;

        if (!$value$plusargs("vrp=%f", vrp)) vrp = 0.9;
        if (!$value$plusargs("vrn=%f", vrn)) vrn = 0.3;
        if ($value$plusargs("levels=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "notfa_model_tb: cannot open %s", path);
            while ($fgets(line, file) != 0) begin
                if ($sscanf(line, "%f", level) != 1)
                    $fatal(1, "notfa_model_tb: %s: not a level: %s", path, line);
                levels.push_back(level);
            end
            $fclose(file);
            if (levels.size() == 0)
                $fatal(1, "notfa_model_tb: %s has no level", path);
            conversions = levels.size();
            vin = levels[0];
        end else if ($value$plusargs("sine_cycles=%d", cycles)
                     && $value$plusargs("sine_record=%d", record)
                     && $value$plusargs("conversions=%d", conversions)) begin
            sine = 1;
            vin = sine_at(0.0);
        end else begin
            $fatal(1, "notfa_model_tb: give +levels=PATH or +sine_cycles=M +sine_record=N +conversions=C");
        end
    end

    always begin
        wait (sine);
        #(Step);
        vin = sine_at($realtime);
    end

    initial begin
        wait (conversions > 0);
        for (int j = 0; j < conversions; j++) begin
            real from;
            #(j * Period + Rise - Edge / 2.0 - $realtime);
            if (!sine) begin
                from = vin;
                for (int i = 1; i <= 10; i++) begin
                    #(Edge / 10.0);
                    vin = from + (levels[j] - from) * i / 10.0;
                end
            end
        end
    end

    // ENABLE
    // Low from FROM_NS to TO_NS of +powerdown=FROM_NS,TO_NS, high otherwise.
    initial begin
        string span;
        real from_ns, to_ns;
        if ($value$plusargs("powerdown=%s", span)) begin
            if ($sscanf(span, "%f,%f", from_ns, to_ns) != 2 || from_ns <= 0.0 || to_ns <= from_ns)
                $fatal(1, "notfa_model_tb: not a power-down interval: %s", span);
            #(from_ns);
            en = 0;
            #(to_ns - from_ns);
            en = 1;
        end
    end

    // CLOCK
    initial begin
        #(Rise);
        forever begin
            clk = 1;
            #(Fall - Rise);
            clk = 0;
            #(Period - Fall + Rise);
        end
    end

    // CODES
    // Read 1 ns after the falling edge, while the latches hold.
    initial begin
        wait (conversions > 0);
        for (int j = 0; j < conversions; j++) begin
            @(negedge clk);
            sampled = sine ? sine_at($realtime) : vin;
            #1.0;
            $display("conversion %0d %.7f %0d", j, sampled, {b2, b1, b0});
        end
        $finish;
    end

endmodule
