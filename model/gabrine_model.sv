`timescale 1ps / 1fs

module gabrine_model (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,
    output logic [3:0] code,
    output logic       valid
);

    localparam int SLICES = 15;

    // bus integration step, well under the source and bus time constant (about 140 ps)
    localparam real STEP = 10.0;

    // per-slice keys and global keys, all in SI units in the file
    localparam int POINTS = 18;
    localparam int SLICE_KEYS = 9;
    localparam string SLICE_KEY[SLICE_KEYS] = '{
        "tap", "offset", "release", "aperture", "t0", "tau", "gain", "input_capacitance", "overdrive"};
    localparam int TABLE_KEYS = 5;
    localparam string TABLE_KEY[TABLE_KEYS] = '{"edge_charge", "integrate_charge", "decide_charge", "reset_charge",
                                                "decision_time"};
    localparam int GLOBAL_KEYS = 6;
    localparam string GLOBAL_KEY[GLOBAL_KEYS] = '{
        "vdd", "rsource", "bus_capacitance", "integrate_span", "decide_span", "reset_span"};

    real value[string];

    // parameter file
    // overdrive and the charge tables carry their point as a suffix, overdrive_1 to overdrive_18
    function automatic string table_key(string key, int point);
        return $sformatf("%s_%0d", key, point);
    endfunction

    function automatic bit known_key(string key, bit indexed);
        if (indexed) begin
            foreach (SLICE_KEY[i]) if (SLICE_KEY[i] == key && key != "overdrive") return 1;
            for (int m = 1; m <= POINTS; m++) begin
                if (key == table_key("overdrive", m)) return 1;
                foreach (TABLE_KEY[i]) if (key == table_key(TABLE_KEY[i], m)) return 1;
            end
        end else begin
            foreach (GLOBAL_KEY[i]) if (GLOBAL_KEY[i] == key) return 1;
        end
        return 0;
    endfunction

    function automatic string slot(string key, int index);
        return $sformatf("%s %0d", key, index);
    endfunction

    // whitespace-separated words of a line
    function automatic void split(string line, ref string words[$]);
        string word;
        words.delete();
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(line[i])};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // a plain decimal number with an optional exponent, nothing else
    function automatic bit read_number(string word, output real number);
        int digits, i;
        digits = 0;
        i = 0;
        number = 0.0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && ((word[i] >= "0" && word[i] <= "9") || word[i] == ".")) begin
            if (word[i] != ".") digits++;
            i++;
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            if (i == word.len()) return 0;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") i++;
        end
        if (i != word.len()) return 0;
        void'($sscanf(word, "%f", number));
        return 1;
    endfunction

    task automatic read_params();
        string path, line;
        string words[$];
        int file, index, line_number, cut;
        real number, slice_number;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "gabrine_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gabrine_model: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin cut = i; break; end
            split(line.substr(0, cut - 1), words);
            if (words.size() == 0) continue;

            if (words.size() == 2) begin
                if (!known_key(words[0], 0))
                    $fatal(1, "gabrine_model: %s:%0d: unknown key %s", path, line_number, words[0]);
                if (!read_number(words[1], number))
                    $fatal(1, "gabrine_model: %s:%0d: bad value %s", path, line_number, words[1]);
                value[words[0]] = number;
            end else if (words.size() == 3) begin
                if (!known_key(words[0], 1))
                    $fatal(1, "gabrine_model: %s:%0d: unknown key %s", path, line_number, words[0]);
                if (!read_number(words[1], slice_number) || slice_number != $floor(slice_number)
                        || slice_number < 1 || slice_number > SLICES)
                    $fatal(1, "gabrine_model: %s:%0d: bad index %s", path, line_number, words[1]);
                index = int'(slice_number);
                if (!read_number(words[2], number))
                    $fatal(1, "gabrine_model: %s:%0d: bad value %s", path, line_number, words[2]);
                value[slot(words[0], index)] = number;
            end else begin
                $fatal(1, "gabrine_model: %s:%0d: malformed line", path, line_number);
            end
        end
        $fclose(file);

        foreach (GLOBAL_KEY[i])
            if (!value.exists(GLOBAL_KEY[i])) $fatal(1, "gabrine_model: %s: no %s", path, GLOBAL_KEY[i]);
        for (int k = 1; k <= SLICES; k++) begin
            foreach (SLICE_KEY[i])
                if (SLICE_KEY[i] != "overdrive" && !value.exists(slot(SLICE_KEY[i], k)))
                    $fatal(1, "gabrine_model: %s: no %s %0d", path, SLICE_KEY[i], k);
            for (int m = 1; m <= POINTS; m++) begin
                if (!value.exists(slot(table_key("overdrive", m), k)))
                    $fatal(1, "gabrine_model: %s: no overdrive_%0d %0d", path, m, k);
                foreach (TABLE_KEY[i])
                    if (!value.exists(slot(table_key(TABLE_KEY[i], m), k)))
                        $fatal(1, "gabrine_model: %s: no %s_%0d %0d", path, TABLE_KEY[i], m, k);
            end
        end
    endtask

    // parameters in SI units, copied out of the file once
    localparam int EDGE = 0, INTEGRATE = 1, DECIDE = 2, RESET = 3;

    real vdd, resistance, capacitance, integrate_span, decide_span, reset_span;
    real tap[1:SLICES], offset[1:SLICES], t0[1:SLICES], tau[1:SLICES], gain[1:SLICES];
    real release_at[1:SLICES], aperture[1:SLICES];
    real overdrive_at[1:SLICES][1:POINTS];
    real charge_at[4][1:SLICES][1:POINTS];
    real decision_at[1:SLICES][1:POINTS];

    function automatic real p(string key, int k);
        return value[slot(key, k)];
    endfunction

    task automatic load_params();
        read_params();
        vdd         = value["vdd"];
        resistance  = value["rsource"];
        capacitance = value["bus_capacitance"];
        integrate_span = 1e12 * value["integrate_span"];
        decide_span = 1e12 * value["decide_span"];
        reset_span  = 1e12 * value["reset_span"];
        for (int k = 1; k <= SLICES; k++) begin
            tap[k]      = p("tap", k);
            offset[k]   = p("offset", k);
            t0[k]       = 1e12 * p("t0", k);
            tau[k]      = 1e12 * p("tau", k);
            gain[k]     = p("gain", k);
            release_at[k]  = 1e12 * p("release", k);
            aperture[k] = 1e12 * p("aperture", k);
            capacitance += p("input_capacitance", k);
            if (aperture[k] <= 0.0)
                $fatal(1, "gabrine_model: aperture %0d must be after the edge", k);
            for (int m = 1; m <= POINTS; m++) begin
                overdrive_at[k][m] = p(table_key("overdrive", m), k);
                if (m > 1 && overdrive_at[k][m] < overdrive_at[k][m - 1])
                    $fatal(1, "gabrine_model: overdrive_%0d %0d falls below the point before it", m, k);
                for (int phase = 0; phase < 4; phase++)
                    charge_at[phase][k][m] = p(table_key(TABLE_KEY[phase], m), k);
                decision_at[k][m] = 1e12 * p(table_key("decision_time", m), k);
            end
        end
    endtask

    // a slice's table against its own overdrive, interpolated linearly and held beyond its ends
    function automatic real lookup(int k, real overdrive, real values[1:POINTS]);
        if (overdrive <= overdrive_at[k][1]) return values[1];
        for (int m = 2; m <= POINTS; m++)
            if (overdrive < overdrive_at[k][m])
                return values[m - 1] + (values[m] - values[m - 1])
                     * (overdrive - overdrive_at[k][m - 1]) / (overdrive_at[k][m] - overdrive_at[k][m - 1]);
        return values[POINTS];
    endfunction

    // charge drawn from vin in one phase (C)
    function automatic real charge(int phase, int k, real overdrive);
        return lookup(k, overdrive, charge_at[phase][k]);
    endfunction

    // regeneration law, pin clock edge to the latch output (ps)
    function automatic real decision_time(int k, real overdrive);
        real magnitude;
        magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
        if (magnitude < 1e-12) magnitude = 1e-12;
        return t0[k] + tau[k] * $ln((vdd / 2.0) / (gain[k] * magnitude));
    endfunction

    // clock block: pd blocks the pin clock and sets both synchroniser flops,
    // and the gate latch is transparent while the pin clock is low
    logic hold_early, hold, gate_enable, clk_gated;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            hold_early <= 1'b1;
            hold       <= 1'b1;
        end else begin
            hold_early <= 1'b0;
            hold       <= hold_early;
        end
    end

    always_latch begin
        if (pd)        gate_enable = 1'b0;
        else if (!clk) gate_enable = !hold;
    end

    assign clk_gated = clk & gate_enable & !pd;

    // slices: the SR latch outputs, which keep their state through reset and power-down
    logic [14:0] therm = '0;
    real vbus;
    real edge_time = 0.0;
    real fall_time = 0.0;
    real high_time = 5000.0;
    bit  converting = 0;
    bit  started = 0;

    real edge_overdrive[1:SLICES];
    real decided_overdrive[1:SLICES];
    real integrate_start[1:SLICES];
    real integrate_end[1:SLICES];
    real decide_end[1:SLICES];
    bit  decided[1:SLICES];

    initial begin
        load_params();
        vbus = vin;
    end

    always @(posedge clk_gated) begin
        real expected;
        edge_time = $realtime;
        converting = 1;
        started = 1;
        for (int k = 1; k <= SLICES; k++) begin
            edge_overdrive[k] = vbus - tap[k] - offset[k];
            decided_overdrive[k] = edge_overdrive[k];
            decided[k] = 0;

            // the charge windows follow the decision time measured at the edge's overdrive
            expected = lookup(k, edge_overdrive[k], decision_at[k]);
            integrate_end[k] = expected;
            if (integrate_end[k] < release_at[k] + STEP) integrate_end[k] = release_at[k] + STEP;
            if (integrate_end[k] > high_time - STEP) integrate_end[k] = high_time - STEP;
            integrate_start[k] = integrate_end[k] - integrate_span;
            if (integrate_start[k] < release_at[k]) integrate_start[k] = release_at[k];
            decide_end[k] = expected + decide_span;
            if (decide_end[k] > high_time) decide_end[k] = high_time;
            if (decide_end[k] < integrate_end[k] + STEP) decide_end[k] = integrate_end[k] + STEP;
        end
    end

    always @(negedge clk_gated) begin
        fall_time = $realtime;
        if (converting) high_time = fall_time - edge_time;
        converting = 0;
    end

    // current drawn by slice k (A), each phase's charge spread evenly over the phase
    function automatic real slice_current(int k, real since_edge, real since_fall);
        if (converting) begin
            if (since_edge < release_at[k])
                return charge(EDGE, k, edge_overdrive[k]) / (release_at[k] * 1e-12);
            if (since_edge < integrate_start[k])
                return 0.0;
            if (since_edge < integrate_end[k])
                return charge(INTEGRATE, k, edge_overdrive[k]) / ((integrate_end[k] - integrate_start[k]) * 1e-12);
            if (since_edge < decide_end[k])
                return charge(DECIDE, k, edge_overdrive[k]) / ((decide_end[k] - integrate_end[k]) * 1e-12);
            return 0.0;
        end
        if (since_fall < reset_span)
            return charge(RESET, k, decided_overdrive[k]) / (reset_span * 1e-12);
        return 0.0;
    endfunction

    // vin bus: the source through rsource into the bus capacitance, less what the slices draw;
    // each slice decides on the bus at its own aperture time
    initial begin
        real decay, current, since_edge, since_fall, decision;
        // half a step off the clock's grid, so no step meets an edge
        #(STEP / 2.0);
        decay = 1.0 - $exp(-STEP * 1e-12 / (resistance * capacitance));
        forever begin
            #(STEP);
            since_edge = $realtime - edge_time;
            since_fall = $realtime - fall_time;
            current = 0.0;
            if (started)
                for (int k = 1; k <= SLICES; k++) current += slice_current(k, since_edge, since_fall);
            vbus += (vin - vbus) * decay - current * STEP * 1e-12 / capacitance;

            if (converting)
                for (int k = 1; k <= SLICES; k++) begin
                    if (decided[k] || since_edge + STEP / 2.0 < aperture[k]) continue;
                    decided[k] = 1;
                    decided_overdrive[k] = vbus - tap[k] - offset[k];
                    decision = decision_time(k, decided_overdrive[k]);
                    if (decision < high_time) settle(k, decision - since_edge, decided_overdrive[k] > 0.0);
                end
        end
    end

    // a decision after the falling edge never reaches the latch, which keeps its old state
    task automatic settle(int k, real wait_time, bit level);
        fork
            begin
                if (wait_time > 0.0) #(wait_time);
                if (converting) therm[k - 1] = level;
            end
        join_none
    endtask

    gabrine_encoder #(.N_WAKE(6)) encoder (
        .clk(clk_gated), .pd(pd), .therm(therm), .code(code), .valid(valid));

endmodule
