`timescale 1ns/1ps

module tb_tokens;

    localparam real PERIOD = 25.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  slot  = 2'd0;
    logic        sync  = 1'b0;
    logic [15:0] ph;

    phase_gen dut (.clk(clk), .rst_n(rst_n), .slot(slot), .sync(sync), .ph(ph));

    always #(PERIOD / 2) clk = ~clk;

    bit          settled = 1'b0;
    int          worst_settle = 0;
    int          starts = 0;
    logic [15:0] deposit;

    task automatic fail(input string message);
        $display("FAIL tb_tokens: %s (slot %0d, t = %0.3f ns)", message, slot, $realtime);
        $fatal(1);
    endtask

    function automatic int load_of(input logic [1:0] s);
        return (16 - 4 * s) % 16;
    endfunction

    function automatic logic [15:0] rotl(input logic [15:0] x, input int n);
        logic [15:0] y;
        for (int i = 0; i < 16; i++) y[(i + n) % 16] = x[i];
        return y;
    endfunction

    // reference ring
    function automatic logic [15:0] ref_next(input logic [15:0] r, input int load);
        logic [15:0] next;
        logic [15:0] others;
        next = rotl(r, 1);
        others = r;
        others[(load + 15) % 16] = 1'b0;
        next[load] = (others == 16'd0);
        return next;
    endfunction

    always @(ph) begin
        if (settled && ($isunknown(ph) || $countones(ph) > 1))
            fail($sformatf("ph = %b after settling", ph));
    end

    // start pattern is relative to the load point
    task automatic run_start(input logic [15:0] start);
        logic [15:0] pattern;
        logic [15:0] expected;
        int          settle_at;

        pattern = rotl(start, load_of(slot));
        @(posedge clk);
        settled = 1'b0;
        deposit = pattern;
        force dut.ring = deposit;
        #1 release dut.ring;
        #1 if (dut.ring !== pattern) fail("ring deposit did not take");

        // settle
        expected = pattern;
        settle_at = 0;
        for (int k = 1; k <= 16 && settle_at == 0; k++) begin
            @(negedge clk);
            #1;
            expected = ref_next(expected, load_of(slot));
            if (dut.ring !== expected)
                fail($sformatf("ring %b, reference %b", dut.ring, expected));
            if ($countones(dut.ring) == 1) settle_at = k;
        end
        if (settle_at == 0)
            fail($sformatf("no single token 16 periods after start %b", pattern));
        if (settle_at > worst_settle) worst_settle = settle_at;
        settled = 1'b1;

        // one turn and a stage
        repeat (17) begin
            @(negedge clk);
            #1;
            expected = rotl(expected, 1);
            if (dut.ring !== expected)
                fail($sformatf("ring %b, expected %b", dut.ring, expected));
        end
        starts++;
    endtask

    initial begin
        #(20000 * PERIOD);
        fail("timeout");
    end

    initial begin
        for (int s = 0; s < 4; s++) begin
            slot = 2'(s);
            settled = 1'b0;
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            @(posedge clk);
            #2 rst_n = 1'b1;
            repeat (3) @(negedge clk);
            #1 if (dut.ring !== rotl(16'd1, load_of(slot)))
                fail($sformatf("ring %b after reset", dut.ring));

            run_start(16'h0000);
            for (int i = 0; i < 16; i++)
                for (int j = i + 1; j < 16; j++)
                    run_start((16'd1 << i) | (16'd1 << j));
            run_start(16'hffff);
        end

        $display("PASS tb_tokens: %0d starts over 4 slots, one token within %0d periods (limit 16)",
                 starts, worst_settle);
        $finish;
    end

endmodule
