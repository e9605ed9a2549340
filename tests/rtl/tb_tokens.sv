`timescale 1ns/1ps

// Self-correction of the phase_gen ring. For two slots the ring is started
// with no token, two tokens and all tokens (deposited into the ring register
// between two falling edges), then it must
//   - follow the reference ring model on every falling edge,
//   - hold exactly one token within 16 falling edges,
//   - keep one token and never raise two phases together after that.
// sync is held low, as in the single-channel benches.
module tb_tokens;

    localparam real PERIOD = 25.0;          // ns, 40 MHz

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  slot  = 2'd0;
    logic        sync  = 1'b0;
    logic [15:0] ph;

    phase_gen dut (.clk(clk), .rst_n(rst_n), .slot(slot), .sync(sync), .ph(ph));

    always #(PERIOD / 2) clk = ~clk;

    bit          settled = 1'b0;            // ring is back to one token
    int          worst_settle = 0;          // largest settling count seen
    int          cases = 0;
    logic [15:0] deposit;                   // value forced into the ring
    logic [1:0]  slot_list [2] = '{2'd0, 2'd3};

    task automatic fail(input string msg);
        $display("FAIL tb_tokens: %s (slot %0d, t = %0.3f ns)", msg, slot, $realtime);
        $fatal(1);
    endtask

    // Reference ring: shift by one stage; the first stage (the load point of
    // the slot) is set only when no stage but the last holds a token.
    function automatic logic [15:0] ref_next(input logic [15:0] r, input int load);
        logic [15:0] n;
        int          last;
        logic [15:0] others;
        last = (load + 15) % 16;
        for (int i = 0; i < 16; i++) n[(i + 1) % 16] = r[i];
        others = r;
        others[last] = 1'b0;
        n[load] = (others == 16'd0);
        return n;
    endfunction

    function automatic logic [15:0] rotl(input logic [15:0] x, input int n);
        logic [15:0] y;
        for (int i = 0; i < 16; i++) y[(i + n) % 16] = x[i];
        return y;
    endfunction

    function automatic int load_of(input logic [1:0] s);
        return (16 - 4 * s) % 16;
    endfunction

    always @(ph) begin
        if (settled && ($isunknown(ph) || $countones(ph) > 1))
            fail($sformatf("two phases high or unknown phase after settling: ph = %b", ph));
    end

    // Deposit `start` (a pattern relative to the load point) into the ring
    // and check the recovery.
    task automatic run_case(input logic [15:0] start);
        logic [15:0] pattern;
        logic [15:0] expect_ring;
        int          settle_at;

        pattern = rotl(start, load_of(slot));
        @(posedge clk);
        settled = 1'b0;
        deposit = pattern;
        force dut.ring = deposit;
        #1 release dut.ring;
        #1 if (dut.ring !== pattern) fail("ring deposit did not take");

        expect_ring = pattern;
        settle_at = 0;
        for (int k = 1; k <= 16 && settle_at == 0; k++) begin
            @(negedge clk);
            #1;
            expect_ring = ref_next(expect_ring, load_of(slot));
            if (dut.ring !== expect_ring)
                fail($sformatf("ring %b, reference %b", dut.ring, expect_ring));
            if ($countones(dut.ring) == 1) settle_at = k;
        end
        if (settle_at == 0)
            fail($sformatf("no single token 16 edges after start %b", pattern));
        if (settle_at > worst_settle) worst_settle = settle_at;
        settled = 1'b1;

        // One more turn and a stage: the token moves one stage an edge.
        repeat (17) begin
            @(negedge clk);
            #1;
            expect_ring = rotl(expect_ring, 1);
            if (dut.ring !== expect_ring)
                fail($sformatf("ring %b, expected %b", dut.ring, expect_ring));
        end
        cases++;
    endtask

    initial begin
        #(1000 * PERIOD);
        fail("timeout");
    end

    initial begin
        foreach (slot_list[i]) begin
            slot = slot_list[i];
            settled = 1'b0;
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            @(posedge clk);
            #2 rst_n = 1'b1;
            repeat (3) @(negedge clk);
            #1 if (dut.ring !== rotl(16'd1, load_of(slot)))
                fail($sformatf("ring %b after reset", dut.ring));

            run_case(16'h0000);     // no token
            run_case(16'h0003);     // first and second stage: slowest case
            run_case(16'h8001);     // last and first stage
            run_case(16'h0101);     // half a ring apart
            run_case(16'h4020);
            run_case(16'hffff);     // every stage
        end
        $display("PASS tb_tokens: %0d cases, one token within %0d edges (limit 16)",
                 cases, worst_settle);
        $finish;
    end

endmodule
