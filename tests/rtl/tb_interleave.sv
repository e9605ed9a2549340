`timescale 1ns/1ps

// Four phase_gen instances, slots 0 to 3, sharing clk, rst_n and sync, with
// a frame source that pulses sync once every 16 periods. Disturbances:
//   - one instance leaves reset one falling edge late (its rst_n is released
//     one falling edge after the others: its synchronizer missed the edge),
//     done for each instance in turn,
//   - one instance loses its token,
//   - one instance gets a second token.
// Each must show the channels out of step, and within one frame of it the
// next sync puts them back: from that sync edge on, each ring holds one token
// at the place of its slot, and the ph[0] rises of channels 0, 1, 2, 3, 0,
// ... come exactly 4 periods apart.
module tb_interleave;

    localparam real PERIOD = 25.0;          // ns, 40 MHz

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        rst_n_dly = 1'b0;          // rst_n one falling edge later
    logic        sync  = 1'b0;
    int          late_ch = -1;              // instance released late, -1: none
    logic [3:0]  rst_n_ch;
    logic [15:0] ph_ch   [4];
    logic [15:0] ring_ch [4];
    logic [15:0] deposit;                   // value forced into a ring

    for (genvar s = 0; s < 4; s++) begin : g_ch
        assign rst_n_ch[s] = (late_ch == s) ? (rst_n & rst_n_dly) : rst_n;
        phase_gen u_pg (.clk(clk), .rst_n(rst_n_ch[s]), .slot(2'(s)), .sync(sync),
                        .ph(ph_ch[s]));
        assign ring_ch[s] = u_pg.ring;
        always @(posedge ph_ch[s][0]) ph0_rise(s);
    end

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge clk) rst_n_dly <= rst_n;

    // Frame source: counts falling edges from the release of rst_n and
    // changes sync on rising edges, so that sync is sampled high on the third
    // falling edge after release (where slot 0 loads ph[0]) and every 16
    // edges after that.
    int unsigned edges = 0;
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end
    always @(posedge clk) sync <= rst_n && ((edges + 1) % 16 == 3);

    bit      armed = 1'b0;                  // channels must be in step
    bit      have_ref = 1'b0;               // a ph[0] rise seen since arming
    int      last_ch = 0;
    realtime last_t = 0.0;
    realtime arm_t = 0.0;                   // the sync edge that armed
    int      ph0_checked = 0;               // ph[0] spacings checked
    int      edges_checked = 0;             // falling edges checked in step
    bit      out_of_step = 1'b0;            // seen since the last disturbance
    int      recover_max = 0;               // periods from disturbance to sync

    task automatic fail(input string msg);
        $display("FAIL tb_interleave: %s (t = %0.3f ns)", msg, $realtime);
        $fatal(1);
    endtask

    function automatic logic [15:0] rotr(input logic [15:0] x, input int n);
        logic [15:0] y;
        for (int i = 0; i < 16; i++) y[i] = x[(i + n) % 16];
        return y;
    endfunction

    // One token in each ring, channel s 4*s stages behind channel 0.
    function automatic bit in_step();
        for (int s = 0; s < 4; s++) begin
            if ($countones(ring_ch[s]) != 1) return 1'b0;
            if (ring_ch[s] !== rotr(ring_ch[0], 4 * s)) return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic ph0_rise(input int s);
        if (armed) begin
            if (!have_ref) begin
                if (s != 0) fail($sformatf("first ph[0] after sync is channel %0d", s));
                if ($realtime - arm_t < PERIOD / 2 - 0.001 ||
                    $realtime - arm_t > PERIOD / 2 + 0.001)
                    fail($sformatf("ph[0] of channel 0 %0.3f ns after the sync edge",
                                   $realtime - arm_t));
            end else begin
                if (s != (last_ch + 1) % 4)
                    fail($sformatf("ph[0] of channel %0d follows channel %0d", s, last_ch));
                if ($realtime - last_t < 4 * PERIOD - 0.001 ||
                    $realtime - last_t > 4 * PERIOD + 0.001)
                    fail($sformatf("ph[0] of channel %0d %0.3f ns after channel %0d",
                                   s, $realtime - last_t, last_ch));
                ph0_checked++;
            end
            have_ref = 1'b1;
        end
        last_ch = s;
        last_t  = $realtime;
    endtask

    always @(negedge clk) begin
        #1;
        if (armed) begin
            if (!in_step())
                fail($sformatf("out of step: %h %h %h %h",
                               ring_ch[0], ring_ch[1], ring_ch[2], ring_ch[3]));
            edges_checked++;
        end else if (rst_n && !in_step()) begin
            out_of_step = 1'b1;
        end
    end

    // Wait for the next falling edge that samples sync high, require it
    // within one frame of `since`, and check from there on.
    task automatic arm_at_sync(input realtime since, input string what);
        int periods;
        do @(negedge clk); while (!sync);
        periods = int'(($realtime - since) / PERIOD + 0.5);
        if (periods > 16) fail($sformatf("%s: next sync %0d periods later", what, periods));
        if (!out_of_step) fail($sformatf("%s: channels never out of step", what));
        if (periods > recover_max) recover_max = periods;
        have_ref = 1'b0;
        arm_t = $realtime;
        armed = 1'b1;
    endtask

    task automatic disarm();
        armed = 1'b0;
        out_of_step = 1'b0;
    endtask

    task automatic run_frames(input int n);
        repeat (16 * n) @(negedge clk);
    endtask

    initial begin
        #(1000 * PERIOD);
        fail("timeout");
    end

    initial begin
        realtime t;

        // Late release of each instance in turn.
        for (int late = 0; late < 4; late++) begin
            disarm();
            rst_n = 1'b0;
            late_ch = late;
            repeat (2) @(negedge clk);
            @(posedge clk);
            #2 rst_n = 1'b1;
            // The late instance loads its token on the fourth falling edge.
            repeat (4) @(negedge clk);
            t = $realtime;
            arm_at_sync(t, $sformatf("channel %0d released late", late));
            run_frames(1);
        end
        late_ch = -1;

        // Channel 1 loses its token just after a sync edge.
        do @(negedge clk); while (!sync);
        @(posedge clk);
        disarm();
        t = $realtime;
        deposit = 16'd0;
        force g_ch[1].u_pg.ring = deposit;
        #1 release g_ch[1].u_pg.ring;
        arm_at_sync(t, "channel 1 lost its token");
        run_frames(1);

        // Channel 3 gets a second token, 5 stages ahead of its own.
        repeat (6) @(negedge clk);
        @(posedge clk);
        disarm();
        t = $realtime;
        deposit = ring_ch[3] | rotr(ring_ch[3], 11);
        force g_ch[3].u_pg.ring = deposit;
        #1 release g_ch[3].u_pg.ring;
        arm_at_sync(t, "channel 3 got a second token");
        run_frames(1);
        @(posedge clk);

        if (ph0_checked < 6 * 4 - 6)
            fail($sformatf("only %0d ph[0] spacings checked", ph0_checked));
        $display("PASS tb_interleave: 6 disturbances, back in step within %0d periods, %0d ph[0] spacings of 4 periods, %0d edges in step",
                 recover_max, ph0_checked, edges_checked);
        $finish;
    end

endmodule
