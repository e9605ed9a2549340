`timescale 1ns/1ps

// Reset of phase_gen, one instance for each slot:
//   - rst_n low clears every phase at once, with clk high and no clock edge,
//   - no phase is X or Z from then on, through release and running,
//   - after release the first phase is the slot's (ph[0], ph[12], ph[8] and
//     ph[4] for slots 0 to 3), in the high half after the third falling
//     edge, and the phases then follow in order, each high only while clk
//     is high.
// Released once mid-period and once just before a falling edge.
module tb_reset;

    localparam real PERIOD = 25.0;          // ns, 40 MHz

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        sync  = 1'b0;
    logic [15:0] ph_ch [4];

    for (genvar s = 0; s < 4; s++) begin : g_ch
        phase_gen u_pg (.clk(clk), .rst_n(rst_n), .slot(2'(s)), .sync(sync), .ph(ph_ch[s]));
    end

    always #(PERIOD / 2) clk = ~clk;

    bit watch_x = 1'b0;

    task automatic fail(input string msg);
        $display("FAIL tb_reset: %s (t = %0.3f ns)", msg, $realtime);
        $fatal(1);
    endtask

    function automatic int load_of(input int s);
        return (16 - 4 * s) % 16;
    endfunction

    function automatic logic [63:0] ph_all();
        return {ph_ch[3], ph_ch[2], ph_ch[1], ph_ch[0]};
    endfunction

    always @(ph_ch[0], ph_ch[1], ph_ch[2], ph_ch[3], clk) begin
        if (watch_x && $isunknown(ph_all()))
            fail($sformatf("unknown phase: %h", ph_all()));
    end

    // ph must be zero in every low half and in the high halves after the
    // first two falling edges, then carry the slot's phase in the high half
    // and advance one phase a period.
    task automatic check_release();
        for (int k = 1; k <= 20; k++) begin
            @(negedge clk);
            #1 if (ph_all() !== 64'd0)
                fail($sformatf("phase high in the low half of clk: %h", ph_all()));
            @(posedge clk);
            #1;
            for (int s = 0; s < 4; s++) begin
                logic [15:0] want;
                want = (k < 3) ? 16'd0 : 16'd1 << ((load_of(s) + k - 3) % 16);
                if (ph_ch[s] !== want)
                    fail($sformatf("slot %0d, %0d edges after release: ph %b, want %b",
                                   s, k, ph_ch[s], want));
            end
        end
    endtask

    initial begin
        #(400 * PERIOD);
        fail("timeout");
    end

    initial begin
        // Assert while clk is high and the rings are still unknown.
        @(posedge clk);
        #1 if (!$isunknown(ph_all())) fail("rings known before any reset");
        rst_n = 1'b0;
        #0.1 if (ph_all() !== 64'd0) fail($sformatf("ph %h not cleared at once", ph_all()));
        watch_x = 1'b1;

        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;                    // mid low half
        check_release();

        // Assert again while phases are high, hold over two edges.
        @(posedge clk);
        #3;
        if (ph_all() === 64'd0) fail("no phase high before the second reset");
        rst_n = 1'b0;
        #0.1 if (ph_all() !== 64'd0) fail($sformatf("ph %h not cleared at once", ph_all()));
        repeat (2) begin
            @(posedge clk);
            #1 if (ph_all() !== 64'd0) fail("phase high during reset");
        end
        @(negedge clk);
        #(PERIOD - 1) rst_n = 1'b1;         // 1 ns before a falling edge
        check_release();

        $display("PASS tb_reset: asynchronous clear, no unknown phase, first phases 0 12 8 4");
        $finish;
    end

endmodule
