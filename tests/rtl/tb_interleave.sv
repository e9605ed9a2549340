`timescale 1ns/1ps

module tb_interleave;

    localparam real PERIOD = 25.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        rst_n_late = 1'b0;
    logic        sync  = 1'b0;
    int          late_channel = -1;
    int          overlap_channel = -1;
    logic [3:0]  rst_n_ch;
    logic [15:0] ph_ch   [4];
    logic [15:0] ring_ch [4];
    logic [15:0] deposit;

    // channel late_channel sees the release one falling edge after the others
    for (genvar s = 0; s < 4; s++) begin : channel
        assign rst_n_ch[s] = (late_channel == s) ? (rst_n & rst_n_late) : rst_n;
        phase_gen dut (.clk(clk), .rst_n(rst_n_ch[s]), .slot(2'(s)), .sync(sync),
                       .ph(ph_ch[s]));
        assign ring_ch[s] = dut.ring;
        always @(posedge ph_ch[s][0]) ph0_rise(s);
    end

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge clk) rst_n_late <= rst_n;

    // frame source
    // sync changes on rising edges and is sampled high on the third falling
    // edge after release, where slot 0 loads ph[0], and every 16 edges after.
    int unsigned edges = 0;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    always @(posedge clk) sync <= rst_n && ((edges + 1) % 16 == 3);

    bit         armed = 1'b0;
    bit         have_reference = 1'b0;
    int         last_channel = 0;
    realtime    last_time = 0.0;
    realtime    arm_time = 0.0;
    logic [3:0] stray = 4'd0;
    bit         out_of_step = 1'b0;
    int         ph0_checked = 0;
    int         edges_checked = 0;
    int         recover_max = 0;
    int         disturbances = 0;

    task automatic fail(input string message);
        $display("FAIL tb_interleave: %s (t = %0.3f ns)", message, $realtime);
        $fatal(1);
    endtask

    // channels whose ring is not one token at its place in the frame
    function automatic logic [3:0] stray_channels();
        logic [3:0] mask;
        for (int s = 0; s < 4; s++)
            mask[s] = ring_ch[s] !== 16'd1 << ((edges + 13 - 4 * s) % 16);
        return mask;
    endfunction

    // ph[0] rises in channel order, 4 periods apart
    task automatic ph0_rise(input int s);
        realtime gap;
        if (armed) begin
            if (!have_reference) begin
                gap = $realtime - arm_time;
                if (s != 0) fail($sformatf("first ph[0] after sync is channel %0d", s));
                if (gap < PERIOD / 2 - 0.001 || gap > PERIOD / 2 + 0.001)
                    fail($sformatf("ph[0] of channel 0 %0.3f ns after the sync edge", gap));
            end else begin
                gap = $realtime - last_time;
                if (s != (last_channel + 1) % 4)
                    fail($sformatf("ph[0] of channel %0d follows channel %0d", s, last_channel));
                if (gap < 4 * PERIOD - 0.001 || gap > 4 * PERIOD + 0.001)
                    fail($sformatf("ph[0] of channel %0d %0.3f ns after channel %0d",
                                   s, gap, last_channel));
                ph0_checked++;
            end
            have_reference = 1'b1;
        end
        last_channel = s;
        last_time = $realtime;
    endtask

    // unknown or overlapping phases after the first release
    bit watch = 1'b0;

    always @(posedge rst_n) watch = 1'b1;

    always @(ph_ch[0], ph_ch[1], ph_ch[2], ph_ch[3], watch) begin
        if (watch) begin
            for (int s = 0; s < 4; s++) begin
                if ($isunknown(ph_ch[s]))
                    fail($sformatf("channel %0d phase unknown: %b", s, ph_ch[s]));
                if (s != overlap_channel && $countones(ph_ch[s]) > 1)
                    fail($sformatf("channel %0d has two phases high: %b", s, ph_ch[s]));
            end
        end
    end

    // frame place of every ring on every falling edge
    always @(negedge clk) begin
        #1;
        stray = (rst_n && edges >= 3) ? stray_channels() : 4'd0;
        if (armed) begin
            if (stray != 4'd0)
                fail($sformatf("out of step: %h %h %h %h",
                               ring_ch[0], ring_ch[1], ring_ch[2], ring_ch[3]));
            edges_checked++;
        end else if (stray != 4'd0) begin
            out_of_step = 1'b1;
        end
    end

    // The next sync edge must come within one frame of the disturbance,
    // find the channels in `left` still out of place and put every channel
    // back in step.
    task automatic arm_at_sync(input realtime since, input logic [3:0] left,
                               input string what);
        int periods;
        do @(negedge clk); while (!sync);
        periods = int'(($realtime - since) / PERIOD + 0.5);
        if (periods > 16) fail($sformatf("%s: next sync %0d periods later", what, periods));
        if (!out_of_step) fail($sformatf("%s: channels never out of step", what));
        if (stray !== left)
            fail($sformatf("%s: channels %b out of place before sync, expected %b",
                           what, stray, left));
        if (periods > recover_max) recover_max = periods;
        overlap_channel = -1;
        have_reference = 1'b0;
        arm_time = $realtime;
        armed = 1'b1;
        disturbances++;
    endtask

    task automatic disarm();
        armed = 1'b0;
        out_of_step = 1'b0;
    endtask

    task automatic reset_with_late(input int late);
        disarm();
        rst_n = 1'b0;
        late_channel = late;
        repeat (2) @(negedge clk);
        @(posedge clk);
        #2 rst_n = 1'b1;
    endtask

    // A generate index must be constant in a hierarchical name, hence the case.
    task automatic deposit_ring(input int s, input logic [15:0] value);
        deposit = value;
        case (s)
            0: begin force channel[0].dut.ring = deposit; #1 release channel[0].dut.ring; end
            1: begin force channel[1].dut.ring = deposit; #1 release channel[1].dut.ring; end
            2: begin force channel[2].dut.ring = deposit; #1 release channel[2].dut.ring; end
            3: begin force channel[3].dut.ring = deposit; #1 release channel[3].dut.ring; end
        endcase
    endtask

    task automatic run_frames(input int n);
        repeat (16 * n) @(negedge clk);
    endtask

    initial begin
        #(1500 * PERIOD);
        fail("timeout");
    end

    initial begin
        realtime t;

        // each channel released late in turn
        for (int late = 0; late < 4; late++) begin
            reset_with_late(late);
            repeat (4) @(negedge clk);
            t = $realtime;
            arm_at_sync(t, 4'd1 << late, $sformatf("channel %0d released late", late));
            run_frames(1);
        end

        // each channel loses its token after a sync edge
        for (int lost = 0; lost < 4; lost++) begin
            do @(negedge clk); while (!sync);
            @(posedge clk);
            disarm();
            t = $realtime;
            deposit_ring(lost, 16'd0);
            arm_at_sync(t, 4'd1 << lost, $sformatf("channel %0d lost its token", lost));
            run_frames(1);
        end

        // channel 2 released late, then channel 1 loses its token
        reset_with_late(2);
        repeat (4) @(negedge clk);
        t = $realtime;
        repeat (3) @(negedge clk);
        @(posedge clk);
        deposit_ring(1, 16'd0);
        arm_at_sync(t, 4'b0110, "channel 2 released late, channel 1 lost its token");
        run_frames(2);
        late_channel = -1;

        // channel 3 gets a second token 5 stages ahead and drops it itself
        repeat (6) @(negedge clk);
        @(posedge clk);
        disarm();
        t = $realtime;
        overlap_channel = 3;
        deposit_ring(3, ring_ch[3] | {ring_ch[3][10:0], ring_ch[3][15:11]});
        arm_at_sync(t, 4'b0000, "channel 3 got a second token");
        run_frames(1);
        @(posedge clk);

        if (ph0_checked < disturbances * 4)
            fail($sformatf("only %0d ph[0] spacings checked", ph0_checked));
        $display("PASS tb_interleave: %0d disturbances, back in step within %0d periods, %0d ph[0] spacings of 4 periods, %0d edges in step",
                 disturbances, recover_max, ph0_checked, edges_checked);
        $finish;
    end

endmodule
