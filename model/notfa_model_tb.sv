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
    real  lows [$];                     // taken while clk is low, when given
    real  sampled;
    bit   sine;
    int   cycles, record, conversions;

    notfa_model dut (.*);

    // STIMULUS
    // Levels are held from a rising edge and move over 100 ps, as in the transfer deck. A second
    // column gives a level that the input takes from just after the falling edge, while the
    // latches hold. The sine runs freely at cycles in a record of conversions, full scale between
    // the references.
    function automatic real sine_at(real time_ns);
        return (vrp + vrn) / 2.0 + (vrp - vrn) / 2.0
               * $sin(2.0 * 3.14159265358979 * cycles * time_ns / (record * Period));
    endfunction

    // LEVELS FILE
    // One or two plain decimals a line. $sscanf is not used to check them, because its %f takes
    // the leading number of a garbled word and drops the rest.
    typedef string words_t [$];

    function automatic words_t words(string line);
        words_t found;
        string word = "";
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
                if (word.len() > 0)
                    found.push_back(word);
                word = "";
            end else begin
                word = {word, line.substr(i, i)};
            end
        end
        return found;
    endfunction

    function automatic bit number(string word, output real value);
        int digits = 0;
        int points = 0;
        value = word.atoreal();
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9")
                digits++;
            else if (word[i] == ".")
                points++;
            else if (i > 0 || word[i] != "-")
                return 0;
        end
        return digits > 0 && points <= 1;
    endfunction

    task automatic move(real to);
        real from = vin;
        for (int i = 1; i <= 10; i++) begin
            #(Edge / 10.0);
            vin = from + (to - from) * i / 10.0;
        end
    endtask

    initial begin
        string path;
        string line;
        words_t found;
        int file;
        int columns;
        real level, low;

        if (!$value$plusargs("vrp=%f", vrp)) vrp = 0.9;
        if (!$value$plusargs("vrn=%f", vrn)) vrn = 0.3;
        if ($value$plusargs("levels=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "notfa_model_tb: cannot open %s", path);
            while ($fgets(line, file) != 0) begin
                found = words(line);
                if (found.size() < 1 || found.size() > 2 || !number(found[0], level)
                        || (found.size() == 2 && !number(found[1], low)))
                    $fatal(1, "notfa_model_tb: %s: not a level: %s", path, line);
                if (levels.size() > 0 && found.size() != columns)
                    $fatal(1, "notfa_model_tb: %s: not %0d columns: %s", path, columns, line);
                columns = found.size();
                levels.push_back(level);
                if (columns == 2)
                    lows.push_back(low);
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
            #(j * Period + Rise - Edge / 2.0 - $realtime);
            if (!sine) begin
                move(levels[j]);
                if (lows.size() > 0) begin
                    #(j * Period + Fall + Edge / 2.0 - $realtime);
                    move(lows[j]);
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
    // Read 1 ns after the falling edge, while the latches hold. With low phase levels the code is
    // read again just before the next rising edge, after the input has moved.
    initial begin
        wait (conversions > 0);
        for (int j = 0; j < conversions; j++) begin
            @(negedge clk);
            sampled = sine ? sine_at($realtime) : vin;
            #1.0;
            $display("conversion %0d %.7f %0d", j, sampled, {b2, b1, b0});
            if (lows.size() > 0) begin
                #((j + 1) * Period + Rise - Edge - $realtime);
                $display("hold %0d %.7f %0d", j, vin, {b2, b1, b0});
            end
        end
        $finish;
    end

endmodule
