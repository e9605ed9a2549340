`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 25.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        sync  = 1'b0;
    logic        rst_n_held;
    logic [15:0] ph_ch [4];

    for (genvar s = 0; s < 4; s++) begin : channel
        phase_gen dut (.clk(clk), .rst_n(rst_n), .slot(2'(s)), .sync(sync), .ph(ph_ch[s]));
    end

    always #(PERIOD / 2) clk = ~clk;

    // A reset counts as held once rst_n has been low for 100 ps, which keeps
    // the check clear of the delta cycles of the asynchronous clear.
    assign #0.1 rst_n_held = rst_n;

    bit watch = 1'b0;

    task automatic fail(input string message);
        $display("FAIL tb_reset: %s (t = %0.3f ns)", message, $realtime);
        $fatal(1);
    endtask

    function automatic int load_of(input int s);
        return (16 - 4 * s) % 16;
    endfunction

    function automatic logic [63:0] ph_all();
        return {ph_ch[3], ph_ch[2], ph_ch[1], ph_ch[0]};
    endfunction

    // every change from the first reset on
    always @(ph_ch[0], ph_ch[1], ph_ch[2], ph_ch[3], clk, rst_n, rst_n_held) begin
        if (watch) begin
            if ($isunknown(ph_all()))
                fail($sformatf("unknown phase: %h", ph_all()));
            if (!rst_n && !rst_n_held && ph_all() !== 64'd0)
                fail($sformatf("phase high during reset: %h", ph_all()));
            for (int s = 0; s < 4; s++)
                if ($countones(ph_ch[s]) > 1)
                    fail($sformatf("slot %0d has two phases high: %b", s, ph_ch[s]));
        end
    end

    // slot phase in the high half after the third falling edge, then one
    // phase a period and nothing in the low halves
    task automatic check_release();
        for (int k = 1; k <= 20; k++) begin
            @(negedge clk);
            #1 if (ph_all() !== 64'd0)
                fail($sformatf("phase high in the low half of clk: %h", ph_all()));
            @(posedge clk);
            #1;
            for (int s = 0; s < 4; s++) begin
                logic [15:0] expected;
                expected = (k < 3) ? 16'd0 : 16'd1 << ((load_of(s) + k - 3) % 16);
                if (ph_ch[s] !== expected)
                    fail($sformatf("slot %0d, %0d edges after release: ph %b, expected %b",
                                   s, k, ph_ch[s], expected));
            end
        end
    endtask

    initial begin
        #(400 * PERIOD);
        fail("timeout");
    end

    initial begin
        // assert with clk high, rings unknown
        @(posedge clk);
        #1 if (!$isunknown(ph_all())) fail("rings known before any reset");
        rst_n = 1'b0;
        #0.1 if (ph_all() !== 64'd0) fail($sformatf("ph %h not cleared at once", ph_all()));
        watch = 1'b1;

        // release mid low half
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;
        check_release();

        // assert with a phase high, hold over two edges
        @(posedge clk);
        #3;
        if (ph_all() === 64'd0) fail("no phase high before the second reset");
        rst_n = 1'b0;
        #0.1 if (ph_all() !== 64'd0) fail($sformatf("ph %h not cleared at once", ph_all()));
        repeat (2) begin
            @(posedge clk);
            #1 if (ph_all() !== 64'd0) fail("phase high during reset");
        end

        // release 1 ns before a falling edge
        @(negedge clk);
        #(PERIOD - 1) rst_n = 1'b1;
        check_release();

        $display("PASS tb_reset: asynchronous clear, no unknown or overlapping phase, first phases 0 12 8 4");
        $finish;
    end

endmodule
