// Real-number model of the Notfa comparator bank.
`timescale 1ns / 1ps

module notfa_core_model (
    input  real  vin,
    input  real  vrp,
    input  real  vrn,
    input  logic en,
    output logic t1, t2, t3, t4, t5, t6, t7
);

    localparam int Points = 5;          // overdrives of a delay table
    localparam int Starts = 3;          // rests before the move, nearest first
    localparam int Rise = 0;            // t going high, vin moving up
    localparam int Fall = 1;

    real  fraction [1:7];               // tap over vrp - vrn, from vrn
    real  offset [1:7];                 // V
    real  overdrive [Points];           // V, in rising order
    real  start [1:7][2][Starts];       // V, from the threshold on the side that the move leaves
    real  table_ns [1:7][2][Starts][Points];    // vin crossing the threshold to t at the latch
    real  wake_ns;                      // en rising to the last t settled

    logic [7:1] t;
    logic [7:1] pending;
    real  crossed_at [1:7];             // ns
    real  largest [1:7];                // V past the threshold since the crossing
    real  depth [1:7];                  // V, farthest on the side of t since it last switched
    real  scheduled [1:7];              // ns, latest decision time asked for
    real  enabled_at;                   // ns
    bit   loaded = 0;
    bit   awake = 0;
    bit   waking = 0;
    event decide;
    event woken;

    assign {t7, t6, t5, t4, t3, t2, t1} = t;

    // PARAMETERS
    // Taps, offsets, delays and the wake-up time come from block simulations at one corner, in
    // the file named by +params. A comparator's delays for each direction come as Starts lines,
    // nearest start first. A field left over after a line's numbers, a missing line or any other
    // line but a comment stops the run.
    initial begin
        string path;
        string line;
        string direction;
        int file;
        int k;
        int count;
        int d;
        int lines [1:7][2];
        bit [7:1] given;
        bit has_overdrives, has_wake;
        real table_mv [Points];
        real fraction_read, offset_mv, from_mv, wake_read;
        real delay_read [Points];

        given = '0;
        has_overdrives = 0;
        has_wake = 0;
        for (int j = 1; j <= 7; j++)
            lines[j] = '{0, 0};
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
                count = $sscanf(line, "overdrive_mv %f %f %f %f %f",
                                table_mv[0], table_mv[1], table_mv[2], table_mv[3], table_mv[4]);
                if (count != Points || !clean(line, 1 + Points) || has_overdrives)
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                for (int i = 0; i < Points; i++) begin
                    overdrive[i] = 1e-3 * table_mv[i];
                    if (i > 0 && overdrive[i] <= overdrive[i - 1])
                        $fatal(1, "notfa_core_model: %s: overdrives must rise: %s", path, line);
                end
                has_overdrives = 1;
            end else if (line.substr(0, 7) == "wake_ns ") begin
                count = $sscanf(line, "wake_ns %f", wake_read);
                if (count != 1 || !clean(line, 2) || has_wake || wake_read <= 0.0)
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                wake_ns = wake_read;
                has_wake = 1;
            end else if (line.substr(0, 10) == "comparator ") begin
                count = $sscanf(line, "comparator %d tap %f offset_mv %f", k, fraction_read, offset_mv);
                if (count != 3 || !clean(line, 6) || k < 1 || k > 7 || given[k])
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                if (fraction_read <= 0.0 || fraction_read >= 1.0)
                    $fatal(1, "notfa_core_model: %s: tap outside the ladder: %s", path, line);
                fraction[k] = fraction_read;
                offset[k] = 1e-3 * offset_mv;
                given[k] = 1;
            end else if (line.substr(0, 5) == "delay ") begin
                count = $sscanf(line, "delay %d %s from_mv %f ns %f %f %f %f %f", k, direction, from_mv,
                                delay_read[0], delay_read[1], delay_read[2], delay_read[3], delay_read[4]);
                d = direction == "rise" ? Rise : direction == "fall" ? Fall : -1;
                if (count != 3 + Points || !clean(line, 6 + Points) || k < 1 || k > 7 || d < 0
                        || lines[k][d] == Starts)
                    $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
                if (lines[k][d] > 0 && 1e-3 * from_mv <= start[k][d][lines[k][d] - 1])
                    $fatal(1, "notfa_core_model: %s: starts must move away: %s", path, line);
                for (int i = 0; i < Points; i++)
                    if (delay_read[i] <= 0.0)
                        $fatal(1, "notfa_core_model: %s: delays must be positive: %s", path, line);
                start[k][d][lines[k][d]] = 1e-3 * from_mv;
                for (int i = 0; i < Points; i++)
                    table_ns[k][d][lines[k][d]][i] = delay_read[i];
                lines[k][d]++;
            end else begin
                $fatal(1, "notfa_core_model: %s: bad line: %s", path, line);
            end
        end
        $fclose(file);
        if (given != '1 || !has_overdrives || !has_wake)
            $fatal(1, "notfa_core_model: %s lacks a comparator, the overdrives or the wake-up", path);
        for (int j = 1; j <= 7; j++)
            if (lines[j][Rise] != Starts || lines[j][Fall] != Starts)
                $fatal(1, "notfa_core_model: %s: comparator %0d needs %0d delay lines each way",
                       path, j, Starts);

        // The bank starts settled at the input it finds, or powered down.
        awake = en;
        if (en)
            settle();
        else
            t = '1;
        loaded = 1;
    end

    // A line holds as many fields as its kind has, each a keyword or a number, so that a field
    // that $sscanf reads only in part, such as 1O0, fails.
    function automatic bit clean(string line, int expected);
        string word;
        int words;
        words = 0;
        word = "";
        for (int i = 0; i <= line.len(); i++) begin
            if (i < line.len() && line[i] != " " && line[i] != "\t") begin
                word = {word, string'(line[i])};
            end else if (word.len() > 0) begin
                if (!keyword(word) && !number(word))
                    return 0;
                words++;
                word = "";
            end
        end
        return words == expected;
    endfunction

    function automatic bit keyword(string word);
        string keywords [10] = '{"overdrive_mv", "wake_ns", "comparator", "tap", "offset_mv",
                                 "delay", "rise", "fall", "from_mv", "ns"};
        foreach (keywords[i])
            if (word == keywords[i])
                return 1;
        return 0;
    endfunction

    function automatic bit number(string word);
        bit digit;
        digit = 0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9")
                digit = 1;
            else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-")
                return 0;
        end
        return digit;
    endfunction

    // LADDER
    function automatic real tap(int k);
        return vrn + fraction[k] * (vrp - vrn);
    endfunction

    // COMPARATORS
    function automatic real threshold(int k);
        return tap(k) + offset[k];
    endfunction

    function automatic real distance(int k);
        return vin > threshold(k) ? vin - threshold(k) : threshold(k) - vin;
    endfunction

    // Linear between two points, held beyond them.
    function automatic real segment(real x, real x0, real x1, real y0, real y1);
        if (x <= x0)
            return y0;
        if (x >= x1)
            return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // DELAY
    // The delay of a move is read at the largest overdrive reached since the crossing and at the
    // depth, the farthest that the input had gone on the other side since the comparator last
    // switched. The near starts come from steps, as a level held from a clock edge moves. The far
    // end comes from a ramp as steep as a full-scale sine near Nyquist, the input that swings that
    // far between two switches, and holds for any deeper start, a full-scale step included.
    function automatic real delay(int k, int d, real drive, real from);
        real at_start [Starts];
        real value;
        for (int s = 0; s < Starts; s++) begin
            at_start[s] = table_ns[k][d][s][0];
            for (int i = 1; i < Points; i++)
                if (drive > overdrive[i - 1])
                    at_start[s] = segment(drive, overdrive[i - 1], overdrive[i],
                                          table_ns[k][d][s][i - 1], table_ns[k][d][s][i]);
        end
        value = at_start[0];
        for (int s = 1; s < Starts; s++)
            if (from > start[k][d][s - 1])
                value = segment(from, start[k][d][s - 1], start[k][d][s], at_start[s - 1], at_start[s]);
        return value;
    endfunction

    function automatic void settle();
        for (int k = 1; k <= 7; k++) begin
            t[k] = vin > threshold(k);
            pending[k] = 0;
            depth[k] = distance(k);
        end
    endfunction

    // DECISIONS
    // With en low every t is high. The squarers are released wake_ns after en rises, when the
    // comparators have long settled, so every t then takes its settled state at once. Awake, a
    // comparator switches once the input has stayed past its threshold for the delay, and a
    // crossing back cancels it.
    always @(vin or vrp or vrn or en or decide or woken) begin
        if (loaded) begin
            if (!en) begin
                awake = 0;
                waking = 0;
                t = '1;
            end else if (!awake) begin
                if (!waking) begin
                    waking = 1;
                    enabled_at = $realtime;
                    fork
                        begin
                            #(wake_ns);
                            -> woken;
                        end
                    join_none
                end else if ($realtime >= enabled_at + wake_ns - 1e-3) begin
                    settle();
                    awake = 1;
                    waking = 0;
                end
            end else begin
                for (int k = 1; k <= 7; k++) begin
                    logic above;
                    real due;
                    above = vin > threshold(k);
                    if (above == t[k]) begin
                        pending[k] = 0;
                        if (distance(k) > depth[k])
                            depth[k] = distance(k);
                    end else begin
                        if (!pending[k]) begin
                            pending[k] = 1;
                            crossed_at[k] = $realtime;
                            largest[k] = 0.0;
                            scheduled[k] = -1.0;
                        end
                        if (distance(k) > largest[k])
                            largest[k] = distance(k);
                        due = crossed_at[k] + delay(k, above ? Rise : Fall, largest[k], depth[k]);
                        if ($realtime >= due - 1e-3) begin     // within the 1 ps precision
                            t[k] = above;
                            pending[k] = 0;
                            depth[k] = distance(k);
                        end else if (due != scheduled[k]) begin
                            scheduled[k] = due;
                            fork
                                automatic real pause = due - $realtime;
                                begin
                                    #(pause);
                                    -> decide;
                                end
                            join_none
                        end
                    end
                end
            end
        end
    end

endmodule
