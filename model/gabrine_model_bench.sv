`timescale 1ps / 1fs

// Drives the model from a file of input levels, one a conversion, or with a continuous ramp or
// tone, and prints each conversion's input and code once valid is high.
module gabrine_model_bench;

    localparam int LATENCY = 2;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real vin = 0.0;
    logic [3:0] code;
    logic valid;

    real period = 10000.0;
    real edge_input = 2000.0;
    real start_time, ramp_start, ramp_stop, ramp_time, amplitude, middle, frequency;
    string path, kind, text;
    int file, conversions, release_cycles;
    real level;
    real levels[$];
    real applied[$];

    gabrine_model model (.clk(clk), .pd(pd), .vin(vin), .code(code), .valid(valid));

    // inputs for conversion n settle before the n-th rising edge after valid
    function automatic real input_at(real now);
        real t;
        t = (now - start_time) * 1e-12;
        case (kind)
            "ramp": return ramp_start + (ramp_stop - ramp_start) * t / ramp_time;
            "tone": return middle + amplitude * $sin(2.0 * 3.14159265358979 * frequency * t);
            default: return 0.0;
        endcase
    endfunction

    initial begin
        if ($value$plusargs("period=%f", period)) ;
        release_cycles = 10;
        if ($value$plusargs("levels=%s", path)) begin
            kind = "levels";
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "bench: cannot open %s", path);
            while ($fgets(text, file) > 0)
                if ($sscanf(text, "%f", level) == 1) levels.push_back(level);
            $fclose(file);
            conversions = levels.size();
            if (conversions == 0) $fatal(1, "bench: no levels in %s", path);
        end else if ($value$plusargs("ramp=%s", text)) begin
            kind = "ramp";
            if ($sscanf(text, "%f,%f,%d", ramp_start, ramp_stop, conversions) != 3) $fatal(1, "bench: bad +ramp");
            ramp_time = conversions * period * 1e-12;
        end else if ($value$plusargs("tone=%s", text)) begin
            kind = "tone";
            if ($sscanf(text, "%f,%f,%f,%d", middle, amplitude, frequency, conversions) != 4) $fatal(1, "bench: bad +tone");
        end else $fatal(1, "bench: give +levels=FILE, +ramp=START,STOP,COUNT or +tone=MIDDLE,AMPLITUDE,HZ,COUNT");
    end

    always #(period / 2.0) clk = !clk;

    // the vin bus against time, with +trace=FILE
    initial begin
        string trace_path;
        int trace;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "bench: cannot write %s", trace_path);
            forever begin
                #(20.0);
                $fdisplay(trace, "%.1f %.6f %.6f", $realtime, vin, model.vbus);
            end
        end
    end

    initial begin
        int n;
        #0;
        vin = (kind == "levels") ? levels[0] : 1.1;
        #(3.3 * period) pd = 1'b0;
        while (!valid) @(posedge clk);

        // the conversions start on the edge after valid
        start_time = $realtime + period;
        if (kind != "levels") begin
            fork
                forever begin
                    vin = input_at($realtime);
                    #(10.0);
                end
            join_none
        end
        for (n = 0; n < conversions + LATENCY; n++) begin
            if (kind == "levels" && n < conversions) begin
                #(period - edge_input);
                vin = levels[n];
                @(posedge clk);
            end else begin
                @(posedge clk);
            end
            applied.push_back(kind == "levels" ? (n < conversions ? levels[n] : 0.0) : input_at($realtime));
            #1;
            if (n >= LATENCY) $display("conversion %0d %.6f %0d %0d", n - LATENCY, applied[n - LATENCY], code, valid);
        end
        $finish;
    end

endmodule
