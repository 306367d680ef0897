`timescale 1ps / 1ps

module gabrine_encoder_replay;

    logic [16:0] pins;
    logic [3:0]  code;
    logic        valid;

    gabrine_encoder encoder (
        .clk   (pins[15]),
        .pd    (pins[16]),
        .therm (pins[14:0]),
        .code  (code),
        .valid (valid)
    );

    string  input_name;
    string  output_name;
    integer input_file;
    integer output_file;
    integer fields;
    integer line;
    longint stamp;
    string  text;
    logic [16:0] word;

    always @(code or valid) begin
        if (output_file != 0) $fdisplay(output_file, "%0d %b %b", $time, valid, code);
    end

    initial begin
        output_file = 0;
        if (!$value$plusargs("inputs=%s", input_name) || !$value$plusargs("outputs=%s", output_name)) begin
            $display("replay error: +inputs=FILE and +outputs=FILE are required");
            $finish;
        end
        input_file = $fopen(input_name, "r");
        if (input_file == 0) begin
            $display("replay error: cannot open %s", input_name);
            $finish;
        end
        output_file = $fopen(output_name, "w");
        if (output_file == 0) begin
            $display("replay error: cannot open %s", output_name);
            $finish;
        end

        // input lines are "time_ps word", with word = {pd, clk, therm[14:0]} in binary
        line = 0;
        while (!$feof(input_file)) begin
            fields = $fscanf(input_file, "%d %s\n", stamp, text);
            line = line + 1;
            if (fields == 2 && text.len() == 17) begin
                for (int bit_index = 0; bit_index < 17; bit_index++) begin
                    case (text[16 - bit_index])
                        "0":     word[bit_index] = 1'b0;
                        "1":     word[bit_index] = 1'b1;
                        default: fields = 0;
                    endcase
                end
            end else begin
                fields = 0;
            end
            if (fields != 2) begin
                $display("replay error: line %0d of %s is not a time and a 17-bit word", line, input_name);
                $finish;
            end
            if (stamp < $time) begin
                $display("replay error: line %0d of %s goes back in time", line, input_name);
                $finish;
            end
            #(stamp - $time) pins = word;
        end

        // vvp exits 0 after $finish, so only this line tells post that the replay is whole
        #1 $fdisplay(output_file, "end");
        $fclose(output_file);
        $finish;
    end

endmodule
