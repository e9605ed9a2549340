`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  MODES  = 3;
    localparam int  UNITS  = 4 * MODES;
    localparam int  FRAMES = 4;
    localparam int  SHOWN  = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        framed_sync = 1'b0;
    logic [15:0] ph [UNITS];

    // unit u has slot u % 4 and sync held low, held high or pulsed once a frame
    for (genvar u = 0; u < UNITS; u++) begin : unit
        logic sync;
        if (u / 4 == 0)      assign sync = 1'b0;
        else if (u / 4 == 1) assign sync = 1'b1;
        else                 assign sync = framed_sync;
        phase_gen dut (.clk(clk), .rst_n(rst_n), .slot(2'(u % 4)), .sync(sync), .ph(ph[u]));
    end

    always #(PERIOD / 2) clk = ~clk;

    int edges = 0;

    always @(negedge clk) edges <= edges + 1;
    always @(posedge clk) framed_sync <= (edges % 16 == 5);

    // unknown bits from the first reset on
    bit watch = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    // Icarus 13 gives 1 from $isunknown on a bit of an array word picked by
    // variable indices, so each bit is compared with 0 and 1 instead.
    task automatic count_unknown(input string where);
        int bits;
        logic [15:0] value;
        for (int u = 0; u < UNITS; u++) begin
            bits = 0;
            value = ph[u];
            for (int i = 0; i < 16; i++)
                if (value[i] !== 1'b0 && value[i] !== 1'b1) bits++;
            if (bits > 0 && unknown_outputs < SHOWN)
                $display("FAIL reset_tb: %s, slot %0d, sync mode %0d: ph %b (t = %0.3f ns)",
                         where, u % 4, u / 4, ph[u], $realtime);
            unknown_outputs += bits;
        end
    endtask

    always @(clk) begin
        if (watch) begin
            #0.001 count_unknown("after an edge");
            #(PERIOD / 4 - 0.001) count_unknown("mid half");
            samples += 2;
        end
    end

    for (genvar u = 0; u < UNITS; u++) begin : change
        always @(ph[u]) if (watch && $isunknown(ph[u])) count_unknown("on a change");
    end

    // A reset is held and released at a chosen time after an edge, then
    // every bit is watched over a few frames.
    task automatic reset_cycle(input bit assert_high, input realtime hold, input bit release_high,
                               input realtime release_offset);
        if (assert_high) @(posedge clk); else @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #0.1 watch = 1'b1;
        #(hold);
        if (release_high) @(posedge clk); else @(negedge clk);
        if (release_offset > 0.0) #(release_offset);
        rst_n = 1'b1;
        repeat (16 * FRAMES) @(negedge clk);
    endtask

    initial begin
        #(2000 * PERIOD);
        $display("FAIL reset_tb: timeout");
        $fatal(1);
    end

    initial begin
        repeat (2) @(negedge clk);

        // from unknown rings, with clk high
        reset_cycle(1'b1, 2 * PERIOD, 1'b0, PERIOD / 4);

        // held with a phase high, released mid high half
        reset_cycle(1'b1, PERIOD, 1'b1, PERIOD / 4);

        // released 1 ps before a falling edge
        reset_cycle(1'b0, PERIOD, 1'b1, PERIOD / 2 - 0.001);

        // released on a falling edge and on a rising edge
        reset_cycle(1'b0, PERIOD, 1'b0, 0.0);
        reset_cycle(1'b1, PERIOD, 1'b1, 0.0);

        // a 1 ns pulse in the low half
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (16 * FRAMES) @(negedge clk);

        if (samples < 6 * 16 * FRAMES * 4) begin
            $display("FAIL reset_tb: only %0d sampling instants", samples);
            $fatal(1);
        end

        $display("reset_tb: %0d units, 6 resets, %0d sampling instants", UNITS, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
