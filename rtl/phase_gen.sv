`timescale 1ns/1ps

// 16-phase generator for one channel of the charge-sharing FIR sampler.
//
// Phases
//   A ring of 16 flip-flops holds one token and advances on the falling edge
//   of clk. Each phase is its ring stage gated with the high half of clk,
//   ph[i] = ring[i] & clk, so ph[i] is high for the high half of one period,
//   consecutive phases are apart by the low half (12.5 ns at 40 MHz), and the
//   sampling instant of ph[i], its falling edge, is a falling edge of clk.
//
//   Glitch hazard: on the falling edge that ends ph[i], ring[i+1] rises
//   while clk falls. ph[i+1] stays low only because the flip-flop's
//   clock-to-q delay is longer than the path from clk to the AND gate, so
//   the gate sees clk low before it sees ring[i+1] high. The layout of the
//   clock and gate must keep that order.
//
// Slot
//   Channel s of four interleaved channels runs 4*s periods behind channel 0.
//   Its token is loaded into stage LOAD = (16 - 4*s) mod 16:
//     slot 0 -> ph[0], slot 1 -> ph[12], slot 2 -> ph[8], slot 3 -> ph[4].
//   Channels loaded on the same falling edge E reach stage 0 on edges E,
//   E + 4, E + 8 and E + 12 periods for slots 0, 1, 2 and 3.
//
// Reset
//   rst_n low clears the ring at once (all ph low, no clock needed). Its
//   release passes through two falling-edge flip-flops, so the ring leaves
//   reset on the second falling edge after rst_n rises and, finding no
//   token, loads stage LOAD on the third. ph[LOAD] is the first phase, high
//   during the high half that follows that third edge.
//
// Self-correction
//   Stage LOAD is the first stage and stage LOAD-1 the last. The first
//   stage is set only when no stage but the last holds a token, which is
//   the plain ring when one token circulates. A ring with no token loads
//   one on the next edge; a ring with more tokens keeps shifting them and
//   drops each that reaches the last stage while another is still in the
//   ring, so one token is left within 15 edges.
//
// Frame sync
//   sync sampled high on a falling edge loads the ring with one token in
//   stage LOAD on that edge, as after reset. The frame source has to make
//   that the edge on which channel 0's token enters stage 0 (the edge that
//   starts channel 0's ph[0] period): a ring in step does not change, a
//   late one or one that lost its token is put back in step.
module phase_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  slot,
    input  logic        sync,
    output logic [15:0] ph
);

    logic [1:0]  rst_pipe;      // release synchronizer, rst_pipe[1] is last
    logic        ring_rst_n;
    logic [15:0] ring;
    logic [3:0]  load_idx;
    logic [15:0] first_bit;     // stage LOAD, one-hot
    logic [15:0] last_bit;      // stage LOAD-1, one-hot
    logic        no_token;      // no stage but the last holds a token
    logic [15:0] ring_next;

    // Assert at once, release on the second falling edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign ring_rst_n = rst_pipe[1];

    assign load_idx  = 4'd0 - {slot, 2'b00};
    assign first_bit = 16'd1 << load_idx;
    assign last_bit  = {first_bit[0], first_bit[15:1]};
    assign no_token  = ~|(ring & ~last_bit);

    // Shift by one stage; the first stage takes no_token instead of the
    // last stage's bit.
    assign ring_next = ({ring[14:0], ring[15]} & ~first_bit)
                     | (no_token ? first_bit : 16'd0);

    always_ff @(negedge clk or negedge ring_rst_n) begin
        if (!ring_rst_n) ring <= 16'd0;
        else if (sync)   ring <= first_bit;
        else             ring <= ring_next;
    end

    assign ph = ring & {16{clk}};

endmodule
