`timescale 1ps / 1ps

module gabrine_encoder_reset_tb;

    localparam int SHOWN = 20;

    logic        clk;
    logic        pd;
    logic [14:0] therm;
    wire  [3:0]  code;
    wire         valid;

    gabrine_encoder encoder (
        .clk   (clk),
        .pd    (pd),
        .therm (therm),
        .code  (code),
        .valid (valid)
    );

    int unknown = 0;
    int checks = 0;
    bit judged = 1'b0;

    // reduction xor turns any x or z bit into x
    task automatic check();
        if (!judged) return;
        checks++;
        if ((^{code, valid}) === 1'bx) begin
            unknown++;
            if (unknown <= SHOWN) $display("unknown output at %0t ps: code %b valid %b", $time, code, valid);
        end
    endtask

    task automatic cycle(logic [14:0] data);
        therm = data;
        #2ns clk = 1'b1;
        #2ns check();
        #3ns clk = 1'b0;
        #3ns check();
    endtask

    initial begin
        // clock and data run with pd unknown, so every register starts and stays unknown
        therm = 'x;
        pd = 1'bx;
        #1ns clk = 1'b0;
        repeat (4) cycle('x);

        // pd alone must clear the outputs, whatever the clock and data do
        pd = 1'b1;
        judged = 1'b1;
        #1ns check();
        repeat (4) cycle('x);

        // known data after release, through the wake-up count and beyond
        #3ns pd = 1'b0;
        for (int i = 0; i < 24; i++) cycle(15'((1 << (i % 16)) - 1));

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
