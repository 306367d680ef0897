`timescale 1ps / 1ps

module gabrine_encoder #(
    parameter int N_WAKE = 6
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [14:0] therm,
    output logic [3:0]  code,
    output logic        valid
);

    logic [14:0] therm_fall;
    logic [14:0] therm_rise;
    logic [14:0] therm_clean;
    logic [3:0]  ones;
    logic [2:0]  wake_count;

    // capture on the falling edge, half a cycle after the comparators decide
    always_ff @(negedge clk or posedge pd) begin
        if (pd) therm_fall <= '0;
        else    therm_fall <= therm;
    end

    // plain copy, so the filter and the count get a whole cycle
    always_ff @(posedge clk or posedge pd) begin
        if (pd) therm_rise <= '0;
        else    therm_rise <= therm_fall;
    end

    // majority of each bit and its neighbours, bit -1 reads as 1 and bit 15 as 0
    always_comb begin
        for (int i = 0; i < 15; i++) begin
            logic below, above;
            below = (i == 0)  ? 1'b1 : therm_rise[i-1];
            above = (i == 14) ? 1'b0 : therm_rise[i+1];
            therm_clean[i] = (below & therm_rise[i]) | (therm_rise[i] & above) | (below & above);
        end
    end

    always_comb begin
        ones = '0;
        for (int i = 0; i < 15; i++) ones = ones + {3'b000, therm_clean[i]};
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) code <= '0;
        else    code <= ones;
    end

    // valid rises on the N_WAKE-th edge after release
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            wake_count <= '0;
            valid      <= 1'b0;
        end else if (!valid) begin
            wake_count <= wake_count + 3'd1;
            valid      <= (wake_count == 3'(N_WAKE - 1));
        end
    end

endmodule
