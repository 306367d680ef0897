`timescale 1ps / 1ps

// d_cosim reorders ports, so the encoder is reached through one vector each way
module gabrine_encoder_cosim (
    input  logic [16:0] pins_in,
    output logic [4:0]  pins_out
);

    gabrine_encoder encoder (
        .clk   (pins_in[15]),
        .pd    (pins_in[16]),
        .therm (pins_in[14:0]),
        .code  (pins_out[3:0]),
        .valid (pins_out[4])
    );

endmodule
