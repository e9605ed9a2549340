`timescale 1ns/1ps

module phase_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  slot,
    input  logic        sync,
    output logic [15:0] ph
);

    logic [1:0]  rst_pipe;
    logic        ring_rst_n;
    logic [3:0]  load_stage;
    logic [15:0] first_bit;
    logic [15:0] last_bit;
    logic        no_token;
    logic [15:0] ring_next;
    logic [15:0] ring;

    // reset release synchronizer
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign ring_rst_n = rst_pipe[1];

    // load point of the slot
    assign load_stage = 4'd0 - {slot, 2'b00};
    assign first_bit  = 16'd1 << load_stage;
    assign last_bit   = {first_bit[0], first_bit[15:1]};

    // self-correcting ring
    // The first stage is set only when no stage other than the last holds a
    // token. An empty ring then refills on the next edge and a surplus token
    // is dropped when it reaches the last stage.
    assign no_token  = ~|(ring & ~last_bit);
    assign ring_next = ({ring[14:0], ring[15]} & ~first_bit)
                     | (no_token ? first_bit : 16'd0);

    always_ff @(negedge clk or negedge ring_rst_n) begin
        if (!ring_rst_n) ring <= 16'd0;
        else if (sync)   ring <= first_bit;
        else             ring <= ring_next;
    end

    // phase gating
    // ring[i+1] rises on the same falling edge that ends ph[i]. The clk path
    // to the and gates must stay faster than the ring clock-to-q delay, or
    // ph[i+1] glitches high at that edge.
    assign ph = ring & {16{clk}};

endmodule
