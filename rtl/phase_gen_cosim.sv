`timescale 1ns/1ps

// d_cosim takes one input and one output vector and lists their bits most
// significant first, so the instance line reads [sync slot1 slot0 rst_n clk]
// and [ph15 ... ph0].
module phase_gen_cosim (
    input  wire [4:0]  in,
    output wire [15:0] out
);

    phase_gen u_phase_gen (
        .clk   (in[0]),
        .rst_n (in[1]),
        .slot  (in[3:2]),
        .sync  (in[4]),
        .ph    (out)
    );

endmodule
