`timescale 1ns/1ps

// Wrapper of phase_gen for ngspice's d_cosim, which takes one input vector
// and one output vector. A vector port maps onto the d_cosim bracket list
// most significant bit first, so the instance lists are
//   inputs  [sync slot1 slot0 rst_n clk]      in[4] .. in[0]
//   outputs [ph15 ph14 ... ph1 ph0]           out[15] .. out[0]
module phase_gen_cosim (
    input  wire [4:0]  in,      // {sync, slot[1:0], rst_n, clk}
    output wire [15:0] out      // ph
);

    phase_gen u_phase_gen (
        .clk   (in[0]),
        .rst_n (in[1]),
        .slot  (in[3:2]),
        .sync  (in[4]),
        .ph    (out)
    );

endmodule
