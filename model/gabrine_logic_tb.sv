`timescale 1ps / 1fs

module gabrine_logic_tb;

    localparam realtime PERIOD = 10ns;
    localparam int N_WAKE = 6;
    localparam int RESTART_EDGE = 3;
    localparam int LATENCY = 2;
    localparam real MARGIN = 0.005;
    localparam real BEYOND = 0.025;
    localparam int SHOWN = 20;
    localparam realtime SETTLE = 1ns;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    real        vin;
    logic [3:0] code;
    logic       valid;

    gabrine_model model (
        .clk   (clk),
        .pd    (pd),
        .vin   (vin),
        .code  (code),
        .valid (valid)
    );

    real threshold [1:15];
    real levels [$];
    int  need_codes;
    int  need_bubble;

    int failures = 0;
    int checks = 0;
    int ticks = 0;
    bit running = 1'b1;
    int unsigned random_state = 32'd20260101;

    // reference state
    int          pin_edges = 0;
    int          gated_edges = 0;
    logic [14:0] samples [$];
    bit          valid_codes [16];
    int          bubbles_seen [3];

    // parameter file, the same one the model reads
    function automatic void read_thresholds();
        string file, line, key;
        int fd, index, count;
        real value;
        bit tap_given [1:15];
        bit offset_given [1:15];
        real tap [1:15];
        real offset [1:15];

        if (!$value$plusargs("params=%s", file)) $fatal(1, "no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        while ($fgets(line, fd) > 0) begin
            key = "";
            count = $sscanf(line, "%s %d %f", key, index, value);
            if (key != "tap" && key != "offset") continue;
            if (count != 3 || index < 1 || index > 15) $fatal(1, "bad line in %s: %s", file, line);
            if (key == "tap") begin
                tap[index] = value;
                tap_given[index] = 1'b1;
            end else begin
                offset[index] = value;
                offset_given[index] = 1'b1;
            end
        end
        $fclose(fd);

        for (int k = 1; k <= 15; k++) begin
            if (!tap_given[k] || !offset_given[k]) $fatal(1, "%s lacks tap or offset %0d", file, k);
            threshold[k] = tap[k] + offset[k];
        end
    endfunction

    // one DC level between each pair of neighbouring transitions, and one beyond each end.
    // Transitions closer than twice the margin get no level between them.
    function automatic void place_levels();
        real sorted [$];

        for (int k = 1; k <= 15; k++) sorted.push_back(threshold[k]);
        sorted.sort();
        levels.push_back(sorted[0] - BEYOND);
        for (int k = 1; k < 15; k++) begin
            if (sorted[k] - sorted[k-1] >= 2 * MARGIN) levels.push_back((sorted[k] + sorted[k-1]) / 2);
        end
        levels.push_back(sorted[14] + BEYOND);
    endfunction

    function automatic logic [14:0] decide(real v);
        logic [14:0] therm;
        for (int k = 1; k <= 15; k++) begin
            if (v > threshold[k] - MARGIN && v < threshold[k] + MARGIN)
                $fatal(1, "vin %f is within %f V of transition %0d", v, MARGIN, k);
            therm[k-1] = v > threshold[k];
        end
        return therm;
    endfunction

    function automatic logic [3:0] encode(logic [14:0] therm);
        logic [16:0] padded;
        int ones;
        padded = {1'b0, therm, 1'b1};
        ones = 0;
        for (int i = 1; i <= 15; i++)
            ones += int'(padded[i-1] + padded[i] + padded[i+1] >= 2);
        return 4'(ones);
    endfunction

    // widest run of zeros with a one above it
    function automatic int bubble_width(logic [14:0] therm);
        int widest, run;
        widest = 0;
        run = 0;
        for (int i = 0; i < 15; i++) begin
            if (!therm[i]) run++;
            else begin
                if (run > widest) widest = run;
                run = 0;
            end
        end
        return widest;
    endfunction

    function automatic void expected(output logic [3:0] want_code, output logic want_valid);
        want_code = 4'd0;
        want_valid = 1'b0;
        if (pd) return;
        if (gated_edges > LATENCY) want_code = encode(samples[gated_edges - LATENCY - 1]);
        want_valid = gated_edges >= N_WAKE;
    endfunction

    function automatic void check(string where);
        logic [3:0] want_code;
        logic want_valid;
        expected(want_code, want_valid);
        checks++;
        if (code !== want_code || valid !== want_valid) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %.1f ns (%s): code %0d valid %b, expected code %0d valid %b, gated edge %0d",
                         $realtime / 1ns, where, code, valid, want_code, want_valid, gated_edges);
        end
    endfunction

    // pin clock on a fixed grid, held at its level while stopped
    initial forever begin
        #(PERIOD / 2);
        ticks++;
        if (running) clk = (ticks % 2 == 0);
    end

    // the clock block's rule: the gated clock restarts on the third pin edge after release
    always @(posedge clk) begin
        if (!pd) begin
            pin_edges++;
            if (pin_edges >= RESTART_EDGE) begin
                logic [14:0] therm;
                therm = decide(vin);
                gated_edges++;
                samples.push_back(therm);
                if (gated_edges >= N_WAKE && gated_edges > LATENCY) begin
                    logic [14:0] shown;
                    shown = samples[gated_edges - LATENCY - 1];
                    valid_codes[encode(shown)] = 1'b1;
                    bubbles_seen[bubble_width(shown) > 2 ? 2 : bubble_width(shown)]++;
                end
            end
        end
    end

    always @(posedge pd) begin
        pin_edges = 0;
        gated_edges = 0;
        samples.delete();
        #0.25ns check("after pd rose");
    end

    // outputs may move only just after a pin-clock rising edge or pd's rise
    realtime last_rise = -1us;
    realtime last_pd = -1us;

    always @(posedge clk) last_rise = $realtime;

    always @(posedge pd) last_pd = $realtime;

    // judged a little later, because the clock's own process may run after the outputs move
    always @(code or valid) begin
        realtime moved;
        moved = $realtime;
        #(SETTLE / 2);
        if (moved > 0 && moved - last_rise > SETTLE && moved - last_pd > SETTLE) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %.1f ns: code and valid moved away from a clock edge", moved / 1ns);
        end
    end

    // outputs are read 2 ns into every period, clock running or not
    initial begin
        #2ns;
        forever begin
            check("period");
            #(PERIOD);
        end
    end

    function automatic int next_random(int range);
        random_state = random_state * 32'd1103515245 + 32'd12345;
        return int'((random_state >> 8) % range);
    endfunction

    // inputs change 5.5 ns into the period, after the slices have sampled and the encoder has captured
    int level = 0;
    int step = 1;

    task automatic sweep(int cycles);
        repeat (cycles) begin
            if (level + step >= levels.size() || level + step < 0) step = -step;
            level += step;
            vin = levels[level];
            #(PERIOD);
        end
    endtask

    task automatic scatter(int cycles);
        repeat (cycles) begin
            level = next_random(levels.size());
            vin = levels[level];
            #(PERIOD);
        end
    endtask

    task automatic wait_for(realtime phase);
        realtime into;
        into = $realtime - PERIOD * $floor($realtime / PERIOD);
        if (phase > into) #(phase - into);
        else #(PERIOD - into + phase);
    endtask

    initial begin
        if (!$value$plusargs("codes=%d", need_codes)) need_codes = 0;
        if (!$value$plusargs("bubble=%d", need_bubble)) need_bubble = 0;
        read_thresholds();
        place_levels();
        vin = levels[0];

        // power-up with pd high, release in the low phase
        #(5 * PERIOD);
        wait_for(7ns);
        pd = 1'b0;
        wait_for(5.5ns);
        sweep(2 * levels.size());
        scatter(60);

        // pd in the middle of a conversion, released in the low phase
        wait_for(1ns);
        pd = 1'b1;
        #(3 * PERIOD);
        wait_for(7ns);
        pd = 1'b0;
        wait_for(5.5ns);
        scatter(12);

        // pd just after capture, released in the high phase
        wait_for(6ns);
        pd = 1'b1;
        #(2 * PERIOD);
        wait_for(3ns);
        pd = 1'b0;
        wait_for(5.5ns);
        scatter(12);

        // short pd pulses in the high and the low phase
        wait_for(1.5ns);
        pd = 1'b1;
        #1ns pd = 1'b0;
        wait_for(5.5ns);
        scatter(12);
        wait_for(7ns);
        pd = 1'b1;
        #0.5ns pd = 1'b0;
        wait_for(5.5ns);
        scatter(12);

        // pin clock stopped low inside power-down and started again after release
        wait_for(7ns);
        pd = 1'b1;
        wait_for(8ns);
        running = 1'b0;
        #(10 * PERIOD);
        wait_for(7ns);
        pd = 1'b0;
        #(5 * PERIOD);
        wait_for(8ns);
        running = 1'b1;
        wait_for(5.5ns);
        scatter(12);

        // pin clock stopped high inside power-down, released and started again
        wait_for(2.5ns);
        running = 1'b0;
        wait_for(3ns);
        pd = 1'b1;
        #(6 * PERIOD);
        wait_for(3ns);
        pd = 1'b0;
        #(4 * PERIOD);
        wait_for(1ns);
        running = 1'b1;
        wait_for(5.5ns);
        scatter(12);

        // pin clock stopped low and then high while converting
        wait_for(8ns);
        running = 1'b0;
        #(5 * PERIOD);
        wait_for(8ns);
        running = 1'b1;
        wait_for(5.5ns);
        scatter(8);
        wait_for(2.5ns);
        running = 1'b0;
        #(5 * PERIOD);
        wait_for(1ns);
        running = 1'b1;
        wait_for(5.5ns);
        scatter(8);
        #(4 * PERIOD);

        // coverage of the case
        for (int c = 0; c < 16; c++) need_codes -= int'(valid_codes[c]);
        if (need_codes > 0) begin
            $display("%0d codes short of the case's coverage", need_codes);
            failures++;
        end
        if (need_bubble > 0 && bubbles_seen[need_bubble] == 0) begin
            $display("no valid conversion carried a bubble %0d wide", need_bubble);
            failures++;
        end

        $display("levels = %0d", levels.size());
        $display("bubbles = %0d %0d", bubbles_seen[1], bubbles_seen[2]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
