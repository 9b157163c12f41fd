// Real-number model of the Notfa comparator bank.
`timescale 1ns / 1ps

module notfa_core_model (
    input  real  vin,
    input  real  vrp,
    input  real  vrn,
    output logic t1, t2, t3, t4, t5, t6, t7
);

    localparam int Points = 4;          // delay table entries per direction

    real  fraction [1:7];               // tap over vrp - vrn, from vrn
    real  offset [1:7];                 // V
    real  overdrive [Points];           // V, in rising order
    real  rise_delay [1:7][Points];     // ns, t going high
    real  fall_delay [1:7][Points];     // ns, t going low
    logic [7:1] t;
    logic [7:1] pending;
    real  crossed_at [1:7];             // ns
    real  largest [1:7];                // V, since the crossing
    real  scheduled [1:7];              // ns, latest wake-up asked for
    bit   loaded = 0;
    event wake;

    assign {t7, t6, t5, t4, t3, t2, t1} = t;

    // PARAMETERS
    // Taps, offsets and delays come from block simulations at one corner, in the file named by
    // +params. Any line but a comment, the overdrives and the seven comparators stops the run.
    initial begin
        string path;
        string line;
        int file;
        int k;
        int count;
        bit [7:1] given;
        bit has_overdrives;
        real table_mv [Points];
        real fraction_read, offset_mv;
        real rise_ns [Points];
        real fall_ns [Points];

        given = '0;
        has_overdrives = 0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "notfa_core_model: no +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "notfa_core_model: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            if (line.substr(0, 12) == "overdrive_mv ") begin
                count = $sscanf(line, "overdrive_mv %f %f %f %f",
                                table_mv[0], table_mv[1], table_mv[2], table_mv[3]);
                if (count != Points)
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                for (int i = 0; i < Points; i++) begin
                    overdrive[i] = 1e-3 * table_mv[i];
                    if (i > 0 && overdrive[i] <= overdrive[i - 1])
                        $fatal(1, "notfa_core_model: %s: overdrives must rise: %s", path, line);
                end
                has_overdrives = 1;
            end else if (line.substr(0, 10) == "comparator ") begin
                count = $sscanf(line,
                                "comparator %d tap %f offset_mv %f rise_ns %f %f %f %f fall_ns %f %f %f %f",
                                k, fraction_read, offset_mv,
                                rise_ns[0], rise_ns[1], rise_ns[2], rise_ns[3],
                                fall_ns[0], fall_ns[1], fall_ns[2], fall_ns[3]);
                if (count != 3 + 2 * Points || k < 1 || k > 7 || given[k])
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                if (fraction_read <= 0.0 || fraction_read >= 1.0)
                    $fatal(1, "notfa_core_model: %s: tap outside the ladder: %s", path, line);
                for (int i = 0; i < Points; i++)
                    if (rise_ns[i] <= 0.0 || fall_ns[i] <= 0.0)
                        $fatal(1, "notfa_core_model: %s: delays must be positive: %s", path, line);
                fraction[k] = fraction_read;
                offset[k] = 1e-3 * offset_mv;
                for (int i = 0; i < Points; i++) begin
                    rise_delay[k][i] = rise_ns[i];
                    fall_delay[k][i] = fall_ns[i];
                end
                given[k] = 1;
            end else begin
                $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
            end
        end
        $fclose(file);
        if (given != '1 || !has_overdrives)
            $fatal(1, "notfa_core_model: %s lacks a comparator or the overdrives", path);

        // The bank starts settled at the input it finds.
        for (int j = 1; j <= 7; j++) begin
            t[j] = vin > threshold(j);
            pending[j] = 0;
        end
        loaded = 1;
    end

    // LADDER
    function automatic real tap(int k);
        return vrn + fraction[k] * (vrp - vrn);
    endfunction

    // COMPARATORS
    // A comparator switches once the input has stayed past its threshold for the delay at the
    // largest overdrive reached since the crossing, and a crossing back cancels it. Outside the
    // table the delay holds its end value.
    function automatic real threshold(int k);
        return tap(k) + offset[k];
    endfunction

    function automatic real delay(int k, logic rising, real drive);
        real table_ns [Points];
        for (int i = 0; i < Points; i++)
            table_ns[i] = rising ? rise_delay[k][i] : fall_delay[k][i];
        if (drive <= overdrive[0])
            return table_ns[0];
        for (int i = 1; i < Points; i++)
            if (drive <= overdrive[i])
                return table_ns[i - 1] + (table_ns[i] - table_ns[i - 1])
                       * (drive - overdrive[i - 1]) / (overdrive[i] - overdrive[i - 1]);
        return table_ns[Points - 1];
    endfunction

    always @(vin or vrp or vrn or wake) begin
        if (loaded) begin
            for (int k = 1; k <= 7; k++) begin
                logic above;
                real distance, due;
                above = vin > threshold(k);
                distance = above ? vin - threshold(k) : threshold(k) - vin;
                if (above == t[k]) begin
                    pending[k] = 0;
                end else begin
                    if (!pending[k]) begin
                        pending[k] = 1;
                        crossed_at[k] = $realtime;
                        largest[k] = 0.0;
                        scheduled[k] = -1.0;
                    end
                    if (distance > largest[k])
                        largest[k] = distance;
                    due = crossed_at[k] + delay(k, above, largest[k]);
                    if ($realtime >= due - 1e-3) begin     // within the 1 ps precision
                        t[k] = above;
                        pending[k] = 0;
                    end else if (due != scheduled[k]) begin
                        scheduled[k] = due;
                        fork
                            automatic real pause = due - $realtime;
                            begin
                                #(pause);
                                -> wake;
                            end
                        join_none
                    end
                end
            end
        end
    end

endmodule
